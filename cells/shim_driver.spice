* SHIM reduced-swing switch driver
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
