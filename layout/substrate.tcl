# Flat extraction, capacitance included, of the layout whose substrate taps have no contacts
proc fail {message} {
    puts stderr "substrate.tcl: $message"
    exit 1
}

foreach name {GDS CELL OUT} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}
if {[catch {gds read $::env(GDS)} error]} {fail "cannot read $::env(GDS): $error"}
if {[lsearch [cellname list allcells] $::env(CELL)] < 0} {fail "no cell $::env(CELL) in $::env(GDS)"}
load $::env(CELL)
select top cell
flatten $::env(CELL)_flat
load $::env(CELL)_flat
set out [file normalize $::env(OUT)]
set folder [file dirname $out]
cd $folder
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $out
if {![file exists $out]} {fail "ext2spice wrote no $out"}
exit 0
