SHIM loop gain, broken between vg and vn
.include cells/shim_core.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* selects at the code on node code, full swing
vcode code 0 0
vrail select_rail 0 {vdd}
.include bench/code_selects.inc

xcore vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vn vg vout shim_core
cload vout 0 10p

* double injection at the break, so vg keeps the input pair's load
vinj vg vn dc 0 ac 1
iinj 0 vg dc 0 ac 0

.control
.include bench/loop_gain.ctl

* voltage injection, then current injection, at each code
foreach code 0 128 255
  alter vcode dc = $code
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 100 1g
  set voltage_run = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 100 1g
  let gain = loop_gain({$voltage_run}.v(vg), {$voltage_run}.i(vinj), v(vg), i(vinj))
  wrdata loop_{$code}.dat gain
end

.endc
.end
