# SHIM extraction of a drawn block, parallel devices merged

drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "shim_array"}]
cd $out
load $cell

# extract capacitance, then write parallel devices as one line with M
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_extracted.spice
quit -noprompt
