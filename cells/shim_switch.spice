* SHIM cell switch pair
.subckt shim_switch c sp sn vg vdump vss weight=1

* 1/1 um per unit: 1 um long for a low Vth at the reduced gate drive, never minimum length
* m follows the cell weight, so every unit sees the same current density
xout vg sp c vss sg13_lv_nmos w=1u l=1u m={weight}
xdump vdump sn c vss sg13_lv_nmos w=1u l=1u m={weight}
.ends shim_switch
