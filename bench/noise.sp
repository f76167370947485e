SHIM output noise at a held code
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref dc 10u ac 1
rsrc iref 0 10meg
csrc iref 0 1p

* selects held at code 128
vcode code 0 128
vrail select_rail 0 {vdd}
.include bench/code_selects.inc

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
noise v(vout) iiref dec 20 1 10meg 1
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
.endc
.end
