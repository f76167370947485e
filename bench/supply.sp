SHIM supply current at codes 0 and 255
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance, from the bench rail
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* code 255 on a select rail from the bench: every select low, then high from 2 us with a 1 ns edge
vcode code 0 255
vrail select_rail 0 pwl(0 0 2u 0 2.001u {vdd})
.include bench/code_selects.inc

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
