SHIM steering row through the 127 to 128 carry and back
* vref_level, vout_level and vdrv_level come from the corner, as the whole DAC sets them there

vdd vdd 0 {vdd}

* vg and vout held at the corner's levels
vvg vg 0 {vref_level}
vvout vout 0 {vout_level}

* vdrv through about the bias generator's source impedance: the on-switch replica's 1/gm
* at 19 uA, and the 15 pF bypass at the pin
vdrvsrc drvsrc 0 {vdrv_level}
rdrv drvsrc vdrv 3k
cdrv vdrv 0 15p

* cell lines: each cell's current on a bench sink, with the array's extracted wiring
ic1 c1 0 16u
ic2 c2 0 16u
ic3 c3 0 16u
ic4 c4 0 16u
ic5 c5 0 16u
ic6 c6 0 16u
ic7 c7 0 16u
ic8 c8 0 16u
ic9 c9 0 16u
ic10 c10 0 16u
ic11 c11 0 16u
ic12 c12 0 16u
ic13 c13 0 16u
ic14 c14 0 16u
ic15 c15 0 16u
icb0 cb0 0 1u
icb1 cb1 0 2u
icb2 cb2 0 4u
icb3 cb3 0 8u
cc1 c1 0 64f
cc2 c2 0 64f
cc3 c3 0 64f
cc4 c4 0 64f
cc5 c5 0 64f
cc6 c6 0 64f
cc7 c7 0 64f
cc8 c8 0 64f
cc9 c9 0 64f
cc10 c10 0 64f
cc11 c11 0 64f
cc12 c12 0 64f
cc13 c13 0 64f
cc14 c14 0 64f
cc15 c15 0 64f
ccb0 cb0 0 28f
ccb1 cb1 0 63f
ccb2 cb2 0 71f
ccb3 cb3 0 83f

* selects at code 127, then t8 rises and the binary selects fall at 50 ns, and back at 250 ns
* full swing with 100 ps edges behind a small standard cell's 2 kohm, as the logic drives them
vhigh high 0 {vdd}
vcarry carry 0 pwl(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0)
vback back 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd})
rt1 high t1 2k
rt2 high t2 2k
rt3 high t3 2k
rt4 high t4 2k
rt5 high t5 2k
rt6 high t6 2k
rt7 high t7 2k
rt8 carry t8 2k
rt9 0 t9 2k
rt10 0 t10 2k
rt11 0 t11 2k
rt12 0 t12 2k
rt13 0 t13 2k
rt14 0 t14 2k
rt15 0 t15 2k
rb0 back b0 2k
rb1 back b1 2k
rb2 back b2 2k
rb3 back b3 2k

xdut c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vg vout vdrv vdd 0 shim_steer

.control
* save the gates, cell node and thresholds of each switching pair, as the settling bench does
save v(vdrv)
foreach select t8 b0 b1 b2 b3
  save v(xdut.sp$select) v(xdut.sn$select)
  save @n.xdut.xs{$select}.xout.nsg13_lv_nmos[vth] @n.xdut.xs{$select}.xdump.nsg13_lv_nmos[vth]
end
save v(c5) v(cb0) v(cb1) v(cb2) v(cb3)

tran 10p 400n 0 20p

* name the columns by select; t8 steers c5
let cell_t8 = v(c5)
let cell_b0 = v(cb0)
let cell_b1 = v(cb1)
let cell_b2 = v(cb2)
let cell_b3 = v(cb3)
let vdrv = v(vdrv)
set columns = ( vdrv )
foreach select t8 b0 b1 b2 b3
  let sp_$select = v(xdut.sp$select)
  let sn_$select = v(xdut.sn$select)
  let vth_out_$select = @n.xdut.xs{$select}.xout.nsg13_lv_nmos[vth]
  let vth_dump_$select = @n.xdut.xs{$select}.xdump.nsg13_lv_nmos[vth]
  set columns = ( $columns sp_$select sn_$select cell_$select vth_out_$select vth_dump_$select )
end
set wr_singlescale
set wr_vecnames
wrdata steer_carry.dat $columns
.endc
.end
