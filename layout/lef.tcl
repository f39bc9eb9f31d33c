# LEF abstract of a block from its GDS, with Magic's own writer; the pin labels become the ports
proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

foreach name {GDS CELL OUT} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}
if {[catch {gds read $::env(GDS)} error]} {fail "cannot read $::env(GDS): $error"}
if {[lsearch [cellname list allcells] $::env(CELL)] < 0} {fail "no cell $::env(CELL) in $::env(GDS)"}
load $::env(CELL)
select top cell
if {[port first] < 0} {fail "$::env(CELL) has no ports"}
set out [file normalize $::env(OUT)]
lef write $out -hide
if {![file exists $out]} {fail "lef write wrote no $out"}
exit 0
