* SHIM core, loop open between vn and vg
.subckt shim_core vdd vss iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vn vg vout

xbias vdd vss iref vbn vbc vbamp vref vdrv shim_bias
xarray vss vbn vbc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3 shim_array
xamp vdd vss vref vn vg vout vbamp shim_amp

* steering row: 19 drivers and switch pairs, which select steers which cell is set inside it
xsteer c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vg vout vdrv vdd vss shim_steer

* estimated wire loads
* The drawn steering row carries the gate lines and the vg, vout and vdrv buses along it. vg and
* vout end at the amplifier beside the row, so they need no estimate. vdrv still runs from the
* bias generator, left of the array, to the row's end, so its estimate stays for that run.
xwvdrv vdrv vss cparasitic c=60f
.ends shim_core
