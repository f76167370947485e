* SHIM steering row
.subckt shim_steer c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vg vout vdrv vdd vss

* unary cells in switching order
* Each unary cell has one unit in every row and column of the drawn array, so a linear gradient
* cancels inside every cell. The order keeps the end-point error of the cells' xy (saddle)
* gradient terms along the thermometer ramp within 123 unit pitches squared, against 864 for
* an order from the centre outwards.
xdt1 vdd vss vdrv t1 spt1 snt1 shim_driver
xst1 c3 spt1 snt1 vg vout vss shim_switch weight=16
xdt2 vdd vss vdrv t2 spt2 snt2 shim_driver
xst2 c4 spt2 snt2 vg vout vss shim_switch weight=16
xdt3 vdd vss vdrv t3 spt3 snt3 shim_driver
xst3 c6 spt3 snt3 vg vout vss shim_switch weight=16
xdt4 vdd vss vdrv t4 spt4 snt4 shim_driver
xst4 c2 spt4 snt4 vg vout vss shim_switch weight=16
xdt5 vdd vss vdrv t5 spt5 snt5 shim_driver
xst5 c8 spt5 snt5 vg vout vss shim_switch weight=16
xdt6 vdd vss vdrv t6 spt6 snt6 shim_driver
xst6 c12 spt6 snt6 vg vout vss shim_switch weight=16
xdt7 vdd vss vdrv t7 spt7 snt7 shim_driver
xst7 c1 spt7 snt7 vg vout vss shim_switch weight=16
xdt8 vdd vss vdrv t8 spt8 snt8 shim_driver
xst8 c5 spt8 snt8 vg vout vss shim_switch weight=16
xdt9 vdd vss vdrv t9 spt9 snt9 shim_driver
xst9 c7 spt9 snt9 vg vout vss shim_switch weight=16
xdt10 vdd vss vdrv t10 spt10 snt10 shim_driver
xst10 c13 spt10 snt10 vg vout vss shim_switch weight=16
xdt11 vdd vss vdrv t11 spt11 snt11 shim_driver
xst11 c11 spt11 snt11 vg vout vss shim_switch weight=16
xdt12 vdd vss vdrv t12 spt12 snt12 shim_driver
xst12 c15 spt12 snt12 vg vout vss shim_switch weight=16
xdt13 vdd vss vdrv t13 spt13 snt13 shim_driver
xst13 c9 spt13 snt13 vg vout vss shim_switch weight=16
xdt14 vdd vss vdrv t14 spt14 snt14 shim_driver
xst14 c14 spt14 snt14 vg vout vss shim_switch weight=16
xdt15 vdd vss vdrv t15 spt15 snt15 shim_driver
xst15 c10 spt15 snt15 vg vout vss shim_switch weight=16

* binary cells
xdb0 vdd vss vdrv b0 spb0 snb0 shim_driver
xsb0 cb0 spb0 snb0 vg vout vss shim_switch weight=1
xdb1 vdd vss vdrv b1 spb1 snb1 shim_driver
xsb1 cb1 spb1 snb1 vg vout vss shim_switch weight=2
xdb2 vdd vss vdrv b2 spb2 snb2 shim_driver
xsb2 cb2 spb2 snb2 vg vout vss shim_switch weight=4
xdb3 vdd vss vdrv b3 spb3 snb3 shim_driver
xsb3 cb3 spb3 snb3 vg vout vss shim_switch weight=8

* gate loads of the binary lines
* Each binary line carries sixteen 0.5/1 um gates, as a unary one does, so that the hold device's
* coupling lifts every held gate alike. On a bare b0 line the held gate rose 215 mV above vdrv at
* ss_cold and took the cell node with it.
xlb0 spb0 snb0 vss shim_gate_load fingers=15
xlb1 spb1 snb1 vss shim_gate_load fingers=14
xlb2 spb2 snb2 vss shim_gate_load fingers=12
xlb3 spb3 snb3 vss shim_gate_load fingers=8
.ends shim_steer

* reduced-swing switch driver
.subckt shim_driver vdd vss vdrv in sp sn

* sp and sn are two NAND gates on vdrv, cross-coupled. A gate can only be pulled down through
* a device driven by its partner, and a hold device driven by the same partner keeps it at
* vdrv until the partner is nearly there, so the rising gate leads at every corner. In the
* settling bench the falling gate had dropped 50 mV below vdrv only once the rising gate was
* within 16 mV of it, at tt, ss_cold and ff_hot_low_supply_high_res. The falling gate then drops
* quickly, so the pair shares the cell current only briefly. At every input level of a DC sweep
* one gate stays at vdrv.

* The vdrv PMOS sit in their own well on vdrv, so a gate at vdd holds them off.

* input inverter, full swing
xni inb in vss vss sg13_lv_nmos w=0.6u l=0.13u
xpi inb in vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* sp = not (inb and sn)
* pull-up: wide, so the gate load of a 16-unit switch rises in under a nanosecond
* hold: twice the pull-up, so the partner must nearly reach vdrv before the pull-down wins
* The hold's gate is the partner, so its channel couples the partner's rising edge into the held
* gate and lifts it above vdrv, and the cell node follows. Keep it no wider than the margin needs.
* pull-down: short for a high threshold, narrow against the hold
xpup sp inb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xphp sp sn vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xnfp sp sn xp vss sg13_lv_nmos w=0.5u l=0.13u
xnip xp inb vss vss sg13_lv_nmos w=0.5u l=0.13u

* sn = not (in and sp), sized as sp
xpun sn in vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xphn sn sp vdrv vdrv sg13_lv_pmos w=4u l=0.13u
xnfn sn sp xn vss sg13_lv_nmos w=0.5u l=0.13u
xnin xn in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends shim_driver

* cell switch pair
.subckt shim_switch c sp sn vg vdump vss weight=1

* 0.5/1 um per unit: 1 um long for a low Vth at the reduced gate drive, never minimum length
* Half a micron wide, so the on switch runs at twice the density of a square one and holds about
* 100 mV of overdrive on vdrv at ss_cold, against 60 mV at 1 um. That overdrive is the margin a
* switch pair has while its gates cross.
* m follows the cell weight, so every unit sees the same current density
xout vg sp c vss sg13_lv_nmos w=0.5u l=1u m={weight}
xdump vdump sn c vss sg13_lv_nmos w=0.5u l=1u m={weight}
.ends shim_switch

* dummy gates on a switch pair's lines
.subckt shim_gate_load sp sn vss fingers=1

* the switch's own finger, with source and drain on vss
xsp vss sp vss vss sg13_lv_nmos w=0.5u l=1u m={fingers}
xsn vss sn vss vss sg13_lv_nmos w=0.5u l=1u m={fingers}
.ends shim_gate_load
