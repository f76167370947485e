* SHIM cell switch pair
.subckt shim_switch c sp sn vg vdump vss weight=1

* 0.5/1 um per unit: 1 um long for a low Vth at the reduced gate drive, never minimum length
* Half a micron wide, so the on switch runs at twice the density of a square one and holds about
* 100 mV of overdrive on vdrv at ss_cold, against 60 mV at 1 um. That overdrive is the margin a
* switch pair has while its gates cross.
* m follows the cell weight, so every unit sees the same current density
xout vg sp c vss sg13_lv_nmos w=0.5u l=1u m={weight}
xdump vdump sn c vss sg13_lv_nmos w=0.5u l=1u m={weight}
.ends shim_switch
