# SHIM steering row

drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# clear the last run's cells
file delete -force {*}[glob -nocomplain shim_steer.mag steer_*.mag]

# make every device once
# Switches are drawn as one finger a unit, so m of the schematic becomes nf here. Driver devices
# keep both gate contacts, which the PMOS need (pSD.i).
set devices {}
proc device {name kind params} {
    lappend ::devices $name
    set params [dict merge [sg13g2::${kind}_defaults] $params {viasrc 0 viadrn 0 viagate 0}]
    cellname rename [magic::gencell_makecell sg13g2::$kind {*}$params] $name
    units microns
}
foreach fingers {1 2 4 8 12 14 15 16} {
    device steer_switch$fingers sg13_lv_nmos [list w 0.5 l 1 nf $fingers topc 0 botc 1 conn_gates 1]
}
device steer_p4 sg13_lv_pmos {w 4 l 0.13}
device steer_p2 sg13_lv_pmos {w 2 l 0.13}
device steer_p03 sg13_lv_pmos {w 0.3 l 0.13}
device steer_n06 sg13_lv_nmos {w 0.6 l 0.13}
device steer_n05 sg13_lv_nmos {w 0.5 l 0.13}
load shim_steer -silent
units microns

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

# Metal1 pad under a via1 and the via, and the same up to Metal3
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
}

proc stack2 {x y} {
    pad1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

# place a device turned a quarter, so its gate runs along x: 90 puts the drain on top, 270 below
proc place {cell name x y orientation} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    units microns
}

# columns
# Column k holds the pair and driver of cell line ck, and columns 0 to -3 those of cb3 to cb0.
# The cell line leaves each column's top edge at x_port, 0.48 um right of where the array's drain
# port sits in its own frame, so the row is placed 0.48 um left of the array.
set pitch 5.0
set x_port 3.0
set array_offset 0.48
set array_binary_x {cb3 -1.0 cb2 0.0 cb1 1.0 cb0 1.5}
set order {c3 c4 c6 c2 c8 c12 c1 c5 c7 c13 c11 c15 c9 c14 c10}
set columns {}
for {set k 1} {$k <= 15} {incr k} {
    set select t[expr {[lsearch $order c$k] + 1}]
    lappend columns [list $k c$k $select 16]
}
foreach {column cell select weight} {0 cb3 b3 8 -1 cb2 b2 4 -2 cb1 b1 2 -3 cb0 b0 1} {
    lappend columns [list $column $cell $select $weight]
}
set left [expr {-3 * $pitch - 0.3}]
set right [expr {16 * $pitch + 0.3}]

# tracks inside a column: driver outputs, inverted select, select
set x_sn 1.6
set x_sp 3.4
set x_inb 0.8
set x_in 4.2

# heights: switch fingers from 0 up, the driver below, buses and cell-line jogs above
set finger 1.38
set y_gate_via -0.75
set y_tap_low -1.6
set y_tap_high [expr {16 * $finger + 1.8}]
set y_vout [expr {$y_tap_high + 1.1}]
set y_vg [expr {$y_vout + 1.2}]
set y_jog {cb3 0 cb2 1 cb1 2 cb0 3}
set y_top [expr {$y_vg + 3.8}]
set rails {A -3.4 B -6.7 C -10.0 D -11.5 E -18.3 F -22.1}
set y_bottom -23.2
proc rail {name} { dict get $::rails $name }

# tap strip with Metal1 over it: psd on the substrate, nsd in a well
proc tap {kind y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    set inset [expr {$kind eq "psd" ? 0.1 : 0.4}]
    rect $kind [expr {$::left + $inset}] [expr {$y - 0.15}] [expr {$::right - $inset}] [expr {$y + 0.15}]
    rect $contact [expr {$::left + $inset + 0.07}] [expr {$y - 0.08}] [expr {$::right - $inset - 0.07}] [expr {$y + 0.08}]
    rect metal1 $::left [expr {$y - 0.13}] $::right [expr {$y + 0.13}]
}

# switch pair: dump and out side by side, same orientation, fingers stacked upwards from y = 0
# Even stripes are drains, on a Metal2 line over the fingers; odd stripes are sources, joined in
# Metal1 on the right and across the pair above the fingers. Returns the cell line's riser: x and
# the height where it starts.
proc switch_pair {origin cell select weight} {
    set fingers $weight
    set load [expr {16 - $fingers}]
    set top [expr {$fingers * $::finger}]
    set y_join [expr {$top + ($load > 0 ? 0.4 : 0.8)}]
    set y_load [expr {$y_join + 0.5}]
    set x_dump [expr {$origin + $::x_sn + 0.375}]
    set x_out [expr {$origin + $::x_sp + 0.375}]
    foreach {x name bus} [list $x_dump xdump $::y_vout $x_out xout $::y_vg] {
        place steer_switch$fingers x${select}_$name $x [expr {$top / 2}] 90
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set y [expr {$top - $stripe * $::finger}]
            if {$stripe % 2 == 0} {
                via via1 [expr {$x + 0.095}] $y
            } else {
                rect metal1 [expr {$x + 0.1}] [expr {$y - 0.13}] [expr {$x + 0.86}] [expr {$y + 0.13}]
            }
        }
        vwire metal2 [expr {$x + 0.095}] 0 $bus
        via via2 [expr {$x + 0.095}] $bus
        if {$fingers > 1} {
            rect metal1 [expr {$x + 0.6}] [expr {$::finger - 0.13}] [expr {$x + 0.86}] [expr {$y_join + 0.15}]
        } else {
            rect metal1 [expr {$x + 0.6}] -0.13 [expr {$x + 0.86}] [expr {$y_join + 0.15}]
        }

        # take the gate strap down to its driver's track
        rect metal1 [expr {$x - 0.455}] [expr {$::y_gate_via - 0.15}] [expr {$x - 0.295}] 0
        pad1 [expr {$x - 0.375}] $::y_gate_via

        # load a binary line with dummy fingers above its switch, every stripe on the tap above
        # The gate strap runs on up to them, so the source join above the pair goes in Metal3.
        if {$load > 0} {
            place steer_switch$load x${select}_${name}_load $x [expr {$y_load + $load * $::finger / 2}] 90
            for {set stripe 0} {$stripe <= $load} {incr stripe} {
                set y [expr {$y_load + $stripe * $::finger}]
                rect metal1 [expr {$x + 0.1}] [expr {$y - 0.13}] [expr {$x + 0.86}] [expr {$y + 0.13}]
            }
            rect metal1 [expr {$x + 0.6}] [expr {$y_load - 0.13}] [expr {$x + 0.86}] $::y_tap_high
            rect metal1 [expr {$x - 0.455}] [expr {$top - 0.3}] [expr {$x - 0.295}] [expr {$y_load + 0.3}]
        }
    }

    # join the sources, straight across in Metal1 or over the load's gate straps in Metal3
    if {$load > 0} {
        set x_riser [expr {$x_dump + 0.73}]
        stack2 $x_riser $y_join
        stack2 [expr {$x_out + 0.73}] $y_join
        hwire metal3 $y_join $x_riser [expr {$x_out + 0.73}]
    } else {
        set x_riser [expr {$origin + $::x_port}]
        rect metal1 [expr {$x_dump + 0.6}] [expr {$y_join - 0.15}] [expr {$x_out + 0.86}] [expr {$y_join + 0.15}]
        via via1 $x_riser $y_join
    }
    return [list $x_riser $y_join]
}

# driver: cross-coupled NAND gates on vdrv over the input inverter, one device a row
# Devices of one net face each other and share a Metal1 fill, and each device's source faces its
# rail. Gates reach the column's tracks through Metal1 stubs from their end contacts.
proc fill {x1 x2 y1 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc gate_stub {x_contact x_track y} {
    set low [expr {min($x_contact - 0.08, $x_track - 0.15)}]
    set high [expr {max($x_contact + 0.08, $x_track + 0.15)}]
    rect metal1 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
    via via1 $x_track $y
}

# lengthen both gate contacts of a device to the least Metal1 area
proc contacts {x y half_span {below 0.3} {above 0.3}} {
    foreach side {-1 1} {
        set x_contact [expr {$x + $side * $half_span}]
        rect metal1 [expr {$x_contact - 0.08}] [expr {$y - $below}] [expr {$x_contact + 0.08}] [expr {$y + $above}]
    }
}
proc driver {origin select} {
    set c [expr {$origin + 2.5}]
    set sn [expr {$origin + $::x_sn}]
    set sp [expr {$origin + $::x_sp}]
    set inb [expr {$origin + $::x_inb}]
    set in [expr {$origin + $::x_in}]
    set name xd$select
    set y1 -4.5
    set y2 -5.6
    set y3 -7.8
    set y4 -8.9
    set y5 -12.6
    set y6 -13.7
    set y7 -16.1
    set y8 -17.2
    set y9 -19.4
    set y10 -21.0

    # vdrv PMOS: hold and pull-up of sp, then pull-up and hold of sn
    place steer_p4 ${name}_xphp $c $y1 270
    place steer_p2 ${name}_xpup $c $y2 90
    place steer_p2 ${name}_xpun $c $y3 270
    place steer_p4 ${name}_xphn $c $y4 90
    foreach {y span} [list $y1 2.22 $y2 1.22 $y3 1.22 $y4 2.22] { contacts $c $y $span }
    fill [expr {$c - 1.93}] [expr {$c + 1.93}] [expr {$y1 + 0.3}] [rail A]
    fill [expr {$c - 0.93}] [expr {$c + 0.93}] [expr {$y2 + 0.3}] [expr {$y1 - 0.3}]
    fill [expr {$c - 0.93}] [expr {$c + 0.93}] [expr {$y2 - 0.3}] [rail B]
    fill [expr {$c - 0.93}] [expr {$c + 0.93}] [expr {$y3 + 0.3}] [rail B]
    fill [expr {$c - 0.93}] [expr {$c + 0.93}] [expr {$y4 + 0.3}] [expr {$y3 - 0.3}]
    fill [expr {$c - 1.93}] [expr {$c + 1.93}] [expr {$y4 - 0.3}] [rail C]
    via via1 $sp [expr {$y1 - 0.255}]
    via via1 $sn [expr {$y4 + 0.255}]
    gate_stub [expr {$c - 1.22}] $inb $y2
    gate_stub [expr {$c + 1.22}] $in $y3

    # the wide holds are gated through their end contacts, crossing over in Metal3
    set x_left [expr {$c - 2.3}]
    set x_right [expr {$c + 2.3}]
    rect metal1 [expr {$x_left - 0.15}] [expr {$y1 - 0.15}] [expr {$c - 2.14}] [expr {$y1 + 0.15}]
    stack2 $x_left $y1
    hwire metal3 $y1 $x_left $sn
    via via2 $sn $y1
    rect metal1 [expr {$c + 2.14}] [expr {$y4 - 0.15}] [expr {$x_right + 0.15}] [expr {$y4 + 0.15}]
    stack2 $x_right $y4
    hwire metal3 $y4 $x_right $sp
    via via2 $sp $y4

    # NMOS stacks: sp pull-down over the xp node, sn pull-down over the xn node
    place steer_n05 ${name}_xnip $c $y5 270
    place steer_n05 ${name}_xnfp $c $y6 270
    place steer_n05 ${name}_xnfn $c $y7 90
    place steer_n05 ${name}_xnin $c $y8 90
    foreach y [list $y5 $y6 $y7 $y8] { contacts $c $y 0.47 }
    fill [expr {$c - 0.18}] [expr {$c + 0.18}] [expr {$y5 + 0.3}] [rail D]
    fill [expr {$c - 0.18}] [expr {$c + 0.18}] [expr {$y6 + 0.3}] [expr {$y5 - 0.3}]
    fill [expr {$c - 0.18}] [expr {$c + 0.18}] [expr {$y8 + 0.3}] [expr {$y7 - 0.3}]
    fill [expr {$c - 0.18}] [expr {$c + 0.18}] [expr {$y8 - 0.3}] [rail E]
    gate_stub [expr {$c - 0.47}] $inb $y5
    gate_stub [expr {$c - 0.47}] $sn $y6
    gate_stub [expr {$c + 0.47}] $sp $y7
    gate_stub [expr {$c + 0.47}] $in $y8

    # drains of the pull-downs to their tracks, bent through the gap between the stacks
    set y_sp_bend [expr {$y6 - 0.7}]
    set y_sn_bend [expr {$y7 + 0.7}]
    fill [expr {$c - 0.13}] [expr {$c + 0.13}] [expr {$y6 - 0.3}] [expr {$y_sp_bend - 0.13}]
    hwire metal1 $y_sp_bend $c $sp
    via via1 $sp $y_sp_bend
    fill [expr {$c - 0.13}] [expr {$c + 0.13}] [expr {$y7 + 0.3}] [expr {$y_sn_bend + 0.13}]
    hwire metal1 $y_sn_bend $c $sn
    via via1 $sn $y_sn_bend

    # input inverter: NMOS on vss, PMOS in the vdd well below
    place steer_n06 ${name}_xni $c $y9 270
    place steer_p03 ${name}_xpi $c $y10 90
    contacts $c $y9 0.52
    contacts $c $y10 0.37 0.45 0.13
    fill [expr {$c - 0.23}] [expr {$c + 0.23}] [expr {$y9 + 0.3}] [rail E]
    fill [expr {$c - 0.08}] [expr {$c + 0.08}] [expr {$y10 - 0.3}] [rail F]
    set y_inb [expr {($y9 + $y10) / 2}]
    fill [expr {$c - 0.13}] [expr {$c + 0.13}] [expr {$y9 - 0.3}] [expr {$y10 + 0.3}]
    hwire metal1 $y_inb $inb $c
    via via1 $inb $y_inb
    gate_stub [expr {$c + 0.52}] $in $y9
    gate_stub [expr {$c + 0.37}] $in $y10

    # tracks
    vwire metal2 $sn $::y_gate_via $y_sn_bend
    vwire metal2 $sp $::y_gate_via $y7
    vwire metal2 $inb $y2 $y_inb
    vwire metal2 $in $y3 $::y_bottom
    box [um [expr {$sp - 0.13}]] -2.6 [um [expr {$sp + 0.13}]] -2.4
    label sp$select c metal2
    box [um [expr {$sn - 0.13}]] -2.6 [um [expr {$sn + 0.13}]] -2.4
    label sn$select c metal2
}

# draw every column
set joins {}
foreach entry $columns {
    lassign $entry column cell select weight
    set origin [expr {$column * $pitch}]
    lappend joins $cell [switch_pair $origin $cell $select $weight]
    driver $origin $select
}

# cell lines up to the top edge: unary straight up, binary jogged in Metal3 onto Metal4 ports
set port_x {}
foreach entry $columns {
    lassign $entry column cell select weight
    lassign [dict get $joins $cell] x y_join
    if {[string match cb* $cell]} {
        set y [expr {$y_vg + 1.2 + 0.6 * [dict get $y_jog $cell]}]
        set target [expr {[dict get $array_binary_x $cell] + $array_offset}]
        vwire metal2 $x $y_join $y
        via via2 $x $y
        hwire metal3 $y $x $target
        via via3 $target $y
        vwire metal4 $target $y [expr {$y_top - 0.15}]
        dict set port_x $cell $target
    } else {
        vwire metal2 $x $y_join [expr {$y_top - 0.15}]
        dict set port_x $cell $x
    }
}

# buses along the row, to the amplifier on the right
set bus_right [expr {$right + 1.0}]
rect metal3 $left [expr {$y_vout - 0.25}] $bus_right [expr {$y_vout + 0.25}]
rect metal3 $left [expr {$y_vg - 0.25}] $bus_right [expr {$y_vg + 0.25}]

# taps, rails and wells
tap psd $y_tap_low
tap psd $y_tap_high
tap nsd [rail A]
tap nsd [rail B]
tap nsd [rail C]
tap psd [rail D]
tap psd [rail E]
tap nsd [rail F]
rect nwell $left [expr {[rail A] + 0.5}] $right [expr {[rail C] - 0.5}]
rect nwell $left -20.2 $right [expr {[rail F] - 0.5}]

# spines at the left end: vss in Metal2 over every substrate tap, vdrv beyond it
set x_vss [expr {$left - 1.2}]
set x_vdrv [expr {$left - 2.2}]
foreach y [list $y_tap_low $y_tap_high [rail D] [rail E]] {
    rect metal1 [expr {$x_vss - 0.15}] [expr {$y - 0.13}] $left [expr {$y + 0.13}]
    via via1 $x_vss $y
}
vwire metal2 $x_vss [rail E] $y_tap_high
foreach name {A B C} {
    set y [rail $name]
    rect metal1 [expr {$x_vdrv - 0.15}] [expr {$y - 0.13}] $left [expr {$y + 0.13}]
    via via1 $x_vdrv $y
}
vwire metal2 $x_vdrv [rail C] [rail A]

# ports in the schematic's order
proc add_port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}
foreach cell {c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15} {
    set x [dict get $port_x $cell]
    add_port $cell metal2 [expr {$x - 0.13}] [expr {$y_top - 0.3}] [expr {$x + 0.13}] $y_top
}
foreach cell {cb0 cb1 cb2 cb3} {
    set x [dict get $port_x $cell]
    add_port $cell metal4 [expr {$x - 0.13}] [expr {$y_top - 0.3}] [expr {$x + 0.13}] $y_top
}
set select_x {}
foreach entry $columns {
    lassign $entry column cell select weight
    dict set select_x $select [expr {$column * $pitch + $x_in}]
}
foreach select {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3} {
    set x [dict get $select_x $select]
    add_port $select metal2 [expr {$x - 0.13}] [expr {$y_bottom - 0.15}] [expr {$x + 0.13}] [expr {$y_bottom + 0.15}]
}
add_port vg metal3 [expr {$bus_right - 0.5}] [expr {$y_vg - 0.25}] $bus_right [expr {$y_vg + 0.25}]
add_port vout metal3 [expr {$bus_right - 0.5}] [expr {$y_vout - 0.25}] $bus_right [expr {$y_vout + 0.25}]
add_port vdrv metal2 [expr {$x_vdrv - 0.13}] [expr {[rail B] - 0.5}] [expr {$x_vdrv + 0.13}] [expr {[rail B] + 0.5}]
add_port vdd metal1 $left [expr {[rail F] - 0.13}] [expr {$left + 0.5}] [expr {[rail F] + 0.13}]
add_port vss metal2 [expr {$x_vss - 0.13}] [expr {[rail D] + 1.0}] [expr {$x_vss + 0.13}] [expr {[rail D] + 2.0}]

# write the cells and the GDS
select top cell
puts "shim_steer: [box width] um by [box height] um"
writeall force shim_steer {*}$devices
gds write shim_steer.gds
quit -noprompt
