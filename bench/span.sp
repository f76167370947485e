SHIM span with a cascoded reference source
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
.include bench/iref_source.inc

* selects follow the supply
vcode code 0 0
erail select_rail 0 vdd 0 1
.include bench/code_selects.inc

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
* settle codes 0 and 255
op
alter vcode dc = 255
op

* span and the current that the source delivers at code 0
let span = 1000*(op2.v(vout) - op1.v(vout))
let delivered = 1e6*op1.i(vsource)
echo "span_mv = $&span"
echo "iref_ua = $&delivered"
.endc
.end
