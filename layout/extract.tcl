# SHIM array extraction, parallel units merged

drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
cd $out
load shim_array

# extract capacitance, then write parallel devices as one line with M
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o shim_array_extracted.spice
quit -noprompt
