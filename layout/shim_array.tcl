# SHIM current-cell array

drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# clear the last run's cells
# load reads a cell from this folder if it is there, and the script would draw over the old array.
file delete -force shim_array.mag shim_unit.mag shim_cascode.mag

# pitches (um)
set pitch_x 5.0
set pitch_y 7.2
set size 16

# make the unit and cascode once
set unit_params [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 4 l 2 nf 1 m 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}]
set cascode_params [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 2 l 1 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]
cellname rename [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$unit_params] shim_unit
cellname rename [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$cascode_params] shim_cascode
load shim_array -silent

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# wires 0.26 um wide whose ends cover a via
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.13}]
}

proc column_x {column} { expr {$column * $::pitch_x} }
proc row_y {row} { expr {$row * $::pitch_y} }

# placement
# Unary cell k sits at column (row + k) mod 16, so it has one unit in every row and column and its
# centroid is the array's centre. The main diagonal holds the binary cells in pairs mirrored about
# the centre, with cb0 and the spare on the pair nearest it. cb3 and cb2 take pairs whose mean
# squared distance from the centre equals the unary cells' own.
set unary [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set k c$k}]
set diagonal {cb3 cb1 cb2 cb3 cb2 cb3 cb3 cb0 spare cb3 cb3 cb2 cb3 cb2 cb1 cb3}
proc cell_at {row column} {
    if {$row < 0 || $row >= $::size || $column < 0 || $column >= $::size} { return dummy }
    set symbol [expr {($column - $row + $::size) % $::size}]
    if {$symbol > 0} { return c$symbol }
    return [lindex $::diagonal $row]
}

# offsets inside a stack, from the unit's origin
set cascode_dx 2.52
set cascode_dy 1.2
set x_vss -1.19
set x_s_down 1.19
set x_s_up 1.83
set x_c_down 2.52
set x_c_up 3.21
set y_low_via -1.6
set y_high_via 1.8
set y_c_down_via -0.275

# routing
# Every unary cell steps one column right from row to row, so its middle node and drain each run
# as a staircase of Metal2 risers and one Metal3 jog in the channel above each row. The jogs of a
# row share two tracks, and the cell that wraps from the last column to the first takes two more.
set track {s 2.9 c 3.4 s_wrap 3.9 c_wrap 4.4}
set y_tap 3.7
set y_bottom [expr {[row_y -1] - $pitch_y + $y_tap - 0.7}]
set y_top [expr {[row_y $size] + $y_tap + 0.5}]

# binary lines along the diagonal, Metal4 risers and Metal5 jogs
set bundle {cb3_s cb3_c cb2_s cb2_c cb1_s cb1_c cb0_c}
proc bundle_x {index} { expr {-1.5 + 0.5 * $index} }
proc jog_y {row index} { expr {[row_y $row] + 3.6 + 0.5 * ($index - 3)} }

# place every stack
for {set row -1} {$row <= $size} {incr row} {
    for {set column -1} {$column <= $size} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        box 0 0 0 0
        getcell shim_unit child 0 0 parent [um $x] [um $y]
        identify unit_${row}_${column}
        getcell shim_cascode child 0 0 parent [um [expr {$x + $cascode_dx}]] [um [expr {$y + $cascode_dy}]]
        identify cascode_${row}_${column}

        # join unit drain and cascode source
        rect metal1 [expr {$x + 1.06}] [expr {$y + 0.175}] [expr {$x + 1.96}] [expr {$y + 2.025}]
        # bring the cascode drain below it
        rect metal1 [expr {$x + 3.08}] [expr {$y - 0.45}] [expr {$x + 3.34}] [expr {$y + 0.3}]
        rect metal1 [expr {$x + 2.37}] [expr {$y - 0.45}] [expr {$x + 3.34}] [expr {$y - 0.1}]

        set cell [cell_at $row $column]
        if {$cell in {dummy spare}} {
            # tie every dummy terminal to the tap strip below
            rect metal1 [expr {$x - 1.32}] [expr {$y + 0.8}] [expr {$x + 3.34}] [expr {$y + 1.1}]
            rect metal1 [expr {$x - 1.32}] [expr {$y - 2.205}] [expr {$x - 0.98}] [expr {$y - 1.835}]
            rect metal1 [expr {$x + 2.9}] [expr {$y + 1.9}] [expr {$x + 3.34}] [expr {$y + 2.405}]
            rect metal1 [expr {$x - 1.32}] [expr {$y - $pitch_y + $y_tap - 0.13}] [expr {$x - 1.06}] [expr {$y - 1.835}]
            continue
        }

        # take the source to the tap strip below
        via via1 [expr {$x + $x_vss}] [expr {$y + $y_low_via}]
        via via1 [expr {$x + $x_vss}] [expr {$y - $pitch_y + $y_tap}]
        vwire metal2 [expr {$x + $x_vss}] [expr {$y + $y_low_via}] [expr {$y - $pitch_y + $y_tap}]

        if {[string match cb* $cell]} {
            # lift a binary unit's middle node and drain to its lines
            foreach {name terminal_x terminal_y} [list ${cell}_s 1.51 0.6 ${cell}_c $x_c_up 1.5] {
                set index [lsearch $bundle $name]
                if {$index < 0} { continue }
                set from [expr {$x + $terminal_x}]
                set to [expr {$x + [bundle_x $index]}]
                set height [expr {$y + $terminal_y}]
                via via1 $from $height
                rect metal2 [expr {$from - 0.2}] [expr {$height - 0.2}] [expr {$from + 0.2}] [expr {$height + 0.2}]
                via via2 $from $height
                rect metal3 [expr {min($from, $to) - 0.3}] [expr {$height - 0.15}] [expr {max($from, $to) + 0.3}] [expr {$height + 0.15}]
                via via3 $to $height
            }
            continue
        }

        # take a unary unit's middle node and drain to the channels above and below
        set wrap_up [expr {$column == $size - 1 ? "_wrap" : ""}]
        set wrap_down [expr {$column == 0 ? "_wrap" : ""}]
        if {$row < $size - 1} {
            foreach {net terminal_x terminal_y} [list s $x_s_up $y_high_via c $x_c_up $y_high_via] {
                set track_y [expr {$y + [dict get $track $net$wrap_up]}]
                via via1 [expr {$x + $terminal_x}] [expr {$y + $terminal_y}]
                vwire metal2 [expr {$x + $terminal_x}] [expr {$y + $terminal_y}] $track_y
                via via2 [expr {$x + $terminal_x}] $track_y
            }
        }
        if {$row > 0} {
            foreach {net terminal_x terminal_y} [list s $x_s_down $y_low_via c $x_c_down $y_c_down_via] {
                set track_y [expr {$y - $pitch_y + [dict get $track $net$wrap_down]}]
                via via1 [expr {$x + $terminal_x}] [expr {$y + $terminal_y}]
                vwire metal2 [expr {$x + $terminal_x}] [expr {$y + $terminal_y}] $track_y
                via via2 [expr {$x + $terminal_x}] $track_y
            }
        } else {
            # run the first row's drain down to its port
            via via1 [expr {$x + $x_c_down}] [expr {$y + $y_c_down_via}]
            vwire metal2 [expr {$x + $x_c_down}] [expr {$y + $y_c_down_via}] [expr {$y_bottom + 0.15}]
        }
    }
}

# unary jogs
for {set row 0} {$row < $size - 1} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < $size} {incr column} {
        if {[cell_at $row $column] ni $unary} { continue }
        set x [column_x $column]
        if {$column < $size - 1} {
            hwire metal3 [expr {$y + [dict get $track s]}] [expr {$x + $x_s_up}] [expr {$x + $pitch_x + $x_s_down}]
            hwire metal3 [expr {$y + [dict get $track c]}] [expr {$x + $x_c_up}] [expr {$x + $pitch_x + $x_c_down}]
        } else {
            hwire metal3 [expr {$y + [dict get $track s_wrap]}] [expr {$x + $x_s_up}] [expr {[column_x 0] + $x_s_down}]
            hwire metal3 [expr {$y + [dict get $track c_wrap]}] [expr {$x + $x_c_up}] [expr {[column_x 0] + $x_c_down}]
        }
    }
}

# binary lines, from the first unit (a drain from the bottom edge) to the last
foreach name $bundle {
    set index [lsearch $bundle $name]
    set cell [lindex [split $name _] 0]
    set rows [lsearch -all $diagonal $cell]
    set last [tcl::mathfunc::max {*}$rows]
    set is_drain [string match *_c $name]
    set first [expr {$is_drain ? 0 : [tcl::mathfunc::min {*}$rows]}]
    set stub [expr {$is_drain ? 1.5 : 0.6}]
    for {set row $first} {$row <= $last} {incr row} {
        set x [expr {[column_x $row] + [bundle_x $index]}]
        if {$row == $first} {
            set low [expr {$is_drain ? $y_bottom + 0.15 : [row_y $row] + $stub}]
        } else {
            set low [jog_y [expr {$row - 1}] $index]
        }
        set high [expr {$row == $last ? [row_y $row] + $stub : [jog_y $row $index]}]
        vwire metal4 $x $low $high
        if {$row < $last} {
            set jog [jog_y $row $index]
            via via4 $x $jog
            via via4 [expr {$x + $pitch_x}] $jog
            hwire metal5 $jog $x [expr {$x + $pitch_x}]
        }
    }
}

# gate rails
# The rails of row 8 are broken around the spare, whose gates are on vss, and bridged in Metal2.
set left_edge [expr {[column_x -1] - 1.34}]
set right_edge [expr {[column_x $size] + $cascode_dx + 0.84}]
set spare_x [column_x 8]
for {set row 0} {$row < $size} {incr row} {
    set y [row_y $row]
    set vbn_parts [list -1.85 [expr {[column_x 15] + 1.5}]]
    set vbc_parts [list -1.3 [expr {[column_x 15] + 3.85}]]
    if {$row == 8} {
        set vbn_parts [list -1.85 [expr {$spare_x - 1.55}] [expr {$spare_x + 1.55}] [expr {[column_x 15] + 1.5}]]
        set vbc_parts [list -1.3 [expr {$spare_x + 1.85}] [expr {$spare_x + 3.55}] [expr {[column_x 15] + 3.85}]]
        via via1 [expr {$spare_x - 1.7}] [expr {$y - 2.175}]
        via via1 [expr {$spare_x + 1.7}] [expr {$y - 2.175}]
        rect metal2 [expr {$spare_x - 1.85}] [expr {$y - 2.305}] [expr {$spare_x + 1.85}] [expr {$y - 2.045}]
        via via1 [expr {$spare_x + 1.6}] [expr {$y + 2.375}]
        via via1 [expr {$spare_x + 3.75}] [expr {$y + 2.375}]
        rect metal2 [expr {$spare_x + 1.45}] [expr {$y + 2.245}] [expr {$spare_x + 3.9}] [expr {$y + 2.505}]
    }
    foreach {from to} $vbn_parts {
        rect metal1 $from [expr {$y - 2.305}] $to [expr {$y - 2.045}]
    }
    foreach {from to} $vbc_parts {
        rect metal1 $from [expr {$y + 2.245}] $to [expr {$y + 2.505}]
    }

    # feed vbn from the left and vbc from the right
    via via1 -1.7 [expr {$y - 2.175}]
    rect metal2 [expr {$left_edge - 1.26}] [expr {$y - 2.305}] -1.55 [expr {$y - 2.045}]
    via via1 [expr {[column_x 15] + 3.7}] [expr {$y + 2.375}]
    rect metal2 [expr {[column_x 15] + 3.55}] [expr {$y + 2.245}] [expr {$right_edge + 1.24}] [expr {$y + 2.505}]
}
set vbn_spine [list [expr {$left_edge - 1.26}] [expr {[row_y 0] - 2.305}] [expr {$left_edge - 0.66}] [expr {[row_y 15] - 2.045}]]
set vbc_spine [list [expr {$right_edge + 0.64}] [expr {[row_y 0] + 2.245}] [expr {$right_edge + 1.24}] [expr {[row_y 15] + 2.505}]]
rect metal2 {*}$vbn_spine
rect metal2 {*}$vbc_spine

# tap strips and vss spines
set vss_left [list [expr {$left_edge - 3.06}] $y_bottom [expr {$left_edge - 1.86}] $y_top]
set vss_right [list [expr {$right_edge + 1.84}] $y_bottom [expr {$right_edge + 3.04}] $y_top]
for {set row -1} {$row <= $size + 1} {incr row} {
    set y [expr {[row_y $row] - $pitch_y + $y_tap}]
    rect psd [expr {$left_edge - 0.5}] [expr {$y - 0.15}] [expr {$right_edge + 0.5}] [expr {$y + 0.15}]
    rect psc [expr {$left_edge - 0.43}] [expr {$y - 0.08}] [expr {$right_edge + 0.43}] [expr {$y + 0.08}]
    rect metal1 [lindex $vss_left 0] [expr {$y - 0.13}] [lindex $vss_right 2] [expr {$y + 0.13}]
}
rect metal1 {*}$vss_left
rect metal1 {*}$vss_right

# ports in the schematic's order
proc add_port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}
set middle [expr {([row_y 0] + [row_y 15]) / 2}]
add_port vss metal1 [lindex $vss_left 0] [expr {$middle - 1}] [lindex $vss_left 2] [expr {$middle + 1}]
add_port vbn metal2 [lindex $vbn_spine 0] [expr {$middle - 1}] [lindex $vbn_spine 2] [expr {$middle + 1}]
add_port vbc metal2 [lindex $vbc_spine 0] [expr {$middle - 1}] [lindex $vbc_spine 2] [expr {$middle + 1}]
for {set k 1} {$k < $size} {incr k} {
    set x [expr {[column_x $k] + $x_c_down}]
    add_port c$k metal2 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y_bottom + 0.3}]
}
foreach cell {cb0 cb1 cb2 cb3} {
    set x [bundle_x [lsearch $bundle ${cell}_c]]
    add_port $cell metal4 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y_bottom + 0.3}]
}

# print centroid offsets from the grid's centre
set centre_x [expr {([column_x 0] + [column_x 15]) / 2.0}]
set centre_y [expr {([row_y 0] + [row_y 15]) / 2.0}]
set table [open centroids.txt w]
set lines [list [format "%-6s %5s %8s %8s" cell units dx_um dy_um]]
foreach cell [concat $unary {cb3 cb2 cb1 cb0 spare}] {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {[cell_at $row $column] eq $cell} {
                incr count
                set sum_x [expr {$sum_x + [column_x $column]}]
                set sum_y [expr {$sum_y + [row_y $row]}]
            }
        }
    }
    lappend lines [format "%-6s %5d %8.3f %8.3f" $cell $count [expr {$sum_x / $count - $centre_x}] [expr {$sum_y / $count - $centre_y}]]
}
puts $table [join $lines \n]
close $table
puts [join $lines \n]

# write the placement map for the model
set table [open placement.txt w]
puts $table "row column cell"
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        puts $table "$row $column [cell_at $row $column]"
    }
}
close $table

# write the cells and the GDS
select top cell
writeall force shim_array shim_unit shim_cascode
gds write shim_array.gds
quit -noprompt
