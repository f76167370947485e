SHIM recovery after full-scale updates, reference from a source on vdd
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
.include bench/iref_source.inc

* selects stepped through 0, 254, 255, 1 and 0, each through a standard cell's output resistance
.include bench/recovery_codes.inc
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

* coupling from a select line that switches on 0 to 254 and on 255 to 1 onto the iref pin
.param ccouple = 1f
ccouple t8d iref {ccouple}

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
save v(vout) v(code) v(iref)
tran 1n 14u 0 20n
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(vout) v(code) v(iref)
.endc
.end
