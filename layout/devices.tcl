package require json
package require json::write

# Magic's quit always returns 0, so every failure leaves through exit 1.
proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

proc size_tag {value} {
    return [string map {. p} [format %.3f $value]]
}

proc positive {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

proc read_design {path} {
    if {[catch {open $path r} channel]} {fail "cannot read design $path"}
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} design]} {fail "design $path is not valid JSON: $design"}
    foreach key {cell devices dummies} {
        if {[catch {dict exists $design $key} present] || !$present} {fail "design $path has no '$key'"}
    }
    return $design
}

# One kind for each distinct drawing, named by place and size
proc add_kind {kinds_name model w l nf place} {
    upvar $kinds_name kinds
    foreach {name value} [list w $w l $l] {
        if {![positive $value]} {fail "$model: '$name' must be a positive number, got '$value'"}
    }
    if {![string is integer -strict $nf] || $nf < 1} {fail "$model: finger count '$nf' is not a positive integer"}
    set kind "${place}_${model}_w[size_tag $w]_l[size_tag $l]_nf$nf"
    dict set kinds $kind [dict create model $model w $w l $l nf $nf place $place]
    return $kind
}

proc generate {kind spec out_dir} {
    set generator sky130_fd_pr__[dict get $spec model]
    if {[info commands sky130::${generator}_draw] eq ""} {fail "no generator for [dict get $spec model]"}
    set parameters [dict merge [sky130::${generator}_defaults] [dict create \
        w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] m 1]]

    # Array and bias devices get their gate contact on top only, so the strips
    # can run down to the tracks without meeting a gate contact. The pocket's
    # device brings its own p-tap ring; the cascode in the substrate has none,
    # the block's guard ring being its bulk, and gate contacts at both ends.
    switch -- [dict get $spec place] {
        array - bias {dict set parameters guard 0; dict set parameters topc 1; dict set parameters botc 0}
        pocket {dict set parameters guard 1}
        cascode {dict set parameters guard 0; dict set parameters topc 1; dict set parameters botc 1}
    }
    set checked [sky130::${generator}_check $parameters]
    foreach key {w l nf} {
        if {[dict get $checked $key] != [dict get $parameters $key]} {
            fail "generator changed $key of $kind to [dict get $checked $key]"
        }
    }

    load $kind -silent
    box values 0 0 0 0
    sky130::${generator}_draw $checked
    select top cell
    gds write [file join $out_dir $kind.gds]
    puts "wrote [file join $out_dir $kind.gds]"
}

proc write_manifest {path cell names kinds} {
    set devices {}
    dict for {name kind} $names {
        lappend devices $name [json::write string $kind]
    }
    set entries {}
    dict for {kind spec} $kinds {
        set fields {}
        foreach key {model place} {lappend fields $key [json::write string [dict get $spec $key]]}
        foreach key {w l nf} {lappend fields $key [dict get $spec $key]}
        lappend entries $kind [json::write object {*}$fields]
    }
    set channel [open $path w]
    puts $channel [json::write object cell [json::write string $cell] \
        devices [json::write object {*}$devices] kinds [json::write object {*}$entries]]
    close $channel
}

proc main {} {
    global env
    set design_path design/mirror_b.json
    if {[info exists env(DESIGN)]} {set design_path $env(DESIGN)}
    set out_dir build/layout
    if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}

    set design [read_design $design_path]
    set cell [dict get $design cell]
    set kinds [dict create]
    set names [dict create]

    # DEVICE KINDS
    foreach device [dict get $design devices] {
        foreach key {name model w l fingers place} {
            if {[catch {dict exists $device $key} present] || !$present} {fail "device entry has no '$key': $device"}
        }
        set name [dict get $device name]
        set fingers [dict get $device fingers]
        switch -- [dict get $device place] {
            array {set nf 1}
            pocket - cascode - bias {set nf $fingers}
            default {fail "device $name has unknown place '[dict get $device place]'"}
        }
        dict set names $name [add_kind kinds [dict get $device model] [dict get $device w] \
            [dict get $device l] $nf [dict get $device place]]
    }
    set dummy [dict get $design dummies]
    foreach key {model w l} {
        if {![dict exists $dummy $key]} {fail "dummies have no '$key'"}
    }
    dict set names DUMMY [add_kind kinds [dict get $dummy model] [dict get $dummy w] [dict get $dummy l] 1 array]

    # GENERATION
    file mkdir $out_dir
    dict for {kind spec} $kinds {
        generate $kind $spec $out_dir
    }
    write_manifest [file join $out_dir $cell.devices.json] $cell $names $kinds
}

if {[catch main message]} {fail $message}
quit -noprompt
