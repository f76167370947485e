* SHIM DAC
.subckt shim_dac vdd vss iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout

* the amplifier's inverting input joins the foot of Rf here, closing the loop
xcore vdd vss iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vg vg vout shim_core
.ends shim_dac
