SHIM reference loop, two-node loop gain
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* selects at code 255
vcode code 0 255
vrail select_rail 0 {vdd}
.include bench/code_selects.inc

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

* test currents into the loop nodes, by their flattened names: the pin and the unit gate
ipin 0 iref dc 0 ac 0
igate 0 xdut.xcore.xbias.gate dc 0 ac 0

.control
.include bench/return_ratio.ctl
set wr_singlescale
set wr_vecnames

* operating point of the loop
op
print v(iref) v(xdut.xcore.vbc) v(xdut.xcore.xbias.gate)

* current into the pin, then into the gate
alter ipin ac = 1
ac dec 20 1k 1g
set first = $curplot
alter ipin ac = 0
alter igate ac = 1
ac dec 20 1k 1g
alter igate ac = 0

let reference = return_ratio({$first}.v(iref), v(iref), {$first}.v(xdut.xcore.xbias.gate), v(xdut.xcore.xbias.gate))
wrdata reference.dat reference
.endc
.end
