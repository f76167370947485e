SHIM supply current at codes 0 and 255
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance, from the bench rail
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* every select from the bench rail: code 0, then code 255 from 2 us, with 1 ns edges
vall alls 0 pwl(0 0 2u 0 2.001u {vdd})
bt1 t1d 0 v = v(alls)
bt2 t2d 0 v = v(alls)
bt3 t3d 0 v = v(alls)
bt4 t4d 0 v = v(alls)
bt5 t5d 0 v = v(alls)
bt6 t6d 0 v = v(alls)
bt7 t7d 0 v = v(alls)
bt8 t8d 0 v = v(alls)
bt9 t9d 0 v = v(alls)
bt10 t10d 0 v = v(alls)
bt11 t11d 0 v = v(alls)
bt12 t12d 0 v = v(alls)
bt13 t13d 0 v = v(alls)
bt14 t14d 0 v = v(alls)
bt15 t15d 0 v = v(alls)
bb0 b0d 0 v = v(alls)
bb1 b1d 0 v = v(alls)
bb2 b2d 0 v = v(alls)
bb3 b3d 0 v = v(alls)
rt1 t1d t1 2k
rt2 t2d t2 2k
rt3 t3d t3 2k
rt4 t4d t4 2k
rt5 t5d t5 2k
rt6 t6d t6 2k
rt7 t7d t7 2k
rt8 t8d t8 2k
rt9 t9d t9 2k
rt10 t10d t10 2k
rt11 t11d t11 2k
rt12 t12d t12 2k
rt13 t13d t13 2k
rt14 t14d t14 2k
rt15 t15d t15 2k
rb0 b0d b0 2k
rb1 b1d b1 2k
rb2 b2d b2 2k
rb3 b3d b3 2k

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
save v(vout) i(vdd)
tran 1n 4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vdd)
.endc
.end
