SHIM linearity, 256-code DC sweep
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* code decoder
* The sweep takes 100 points a code. A select that changes between two codes passes its
* drivers' thresholds (0.42 to 0.80 V at the corners) in 5 mV steps, rising and falling
* ones together. In larger steps ngspice loses the drivers inside the amplifier loop and
* falls back to gmin stepping at most codes, which takes minutes a run.
.func code_at(x) {floor(x + 0.005)}
.func substep(x) {floor(100*(x - code_at(x)) + 0.5)}
.func rising(x, top) {substep(x) < 0.5 ? 0 : (substep(x) > 98.5 ? top : 0.38 + 0.005*(substep(x) - 1))}
.func falling(x, top) {substep(x) < 0.5 ? top : (substep(x) > 98.5 ? 0 : 0.865 - 0.005*(substep(x) - 1))}
.func select(now, next, x, top) {now*next*top + now*(1 - next)*falling(x, top) + (1 - now)*next*rising(x, top)}
.func therm1(n) {n > 15.5 ? 1 : 0}
.func therm2(n) {n > 31.5 ? 1 : 0}
.func therm3(n) {n > 47.5 ? 1 : 0}
.func therm4(n) {n > 63.5 ? 1 : 0}
.func therm5(n) {n > 79.5 ? 1 : 0}
.func therm6(n) {n > 95.5 ? 1 : 0}
.func therm7(n) {n > 111.5 ? 1 : 0}
.func therm8(n) {n > 127.5 ? 1 : 0}
.func therm9(n) {n > 143.5 ? 1 : 0}
.func therm10(n) {n > 159.5 ? 1 : 0}
.func therm11(n) {n > 175.5 ? 1 : 0}
.func therm12(n) {n > 191.5 ? 1 : 0}
.func therm13(n) {n > 207.5 ? 1 : 0}
.func therm14(n) {n > 223.5 ? 1 : 0}
.func therm15(n) {n > 239.5 ? 1 : 0}
.func bin0(n) {floor(n/1) - 2*floor(n/2)}
.func bin1(n) {floor(n/2) - 2*floor(n/4)}
.func bin2(n) {floor(n/4) - 2*floor(n/8)}
.func bin3(n) {floor(n/8) - 2*floor(n/16)}
vcode code 0 0
bt1 t1d 0 v = select(therm1(code_at(v(code))), therm1(code_at(v(code)) + 1), v(code), {vdd})
bt2 t2d 0 v = select(therm2(code_at(v(code))), therm2(code_at(v(code)) + 1), v(code), {vdd})
bt3 t3d 0 v = select(therm3(code_at(v(code))), therm3(code_at(v(code)) + 1), v(code), {vdd})
bt4 t4d 0 v = select(therm4(code_at(v(code))), therm4(code_at(v(code)) + 1), v(code), {vdd})
bt5 t5d 0 v = select(therm5(code_at(v(code))), therm5(code_at(v(code)) + 1), v(code), {vdd})
bt6 t6d 0 v = select(therm6(code_at(v(code))), therm6(code_at(v(code)) + 1), v(code), {vdd})
bt7 t7d 0 v = select(therm7(code_at(v(code))), therm7(code_at(v(code)) + 1), v(code), {vdd})
bt8 t8d 0 v = select(therm8(code_at(v(code))), therm8(code_at(v(code)) + 1), v(code), {vdd})
bt9 t9d 0 v = select(therm9(code_at(v(code))), therm9(code_at(v(code)) + 1), v(code), {vdd})
bt10 t10d 0 v = select(therm10(code_at(v(code))), therm10(code_at(v(code)) + 1), v(code), {vdd})
bt11 t11d 0 v = select(therm11(code_at(v(code))), therm11(code_at(v(code)) + 1), v(code), {vdd})
bt12 t12d 0 v = select(therm12(code_at(v(code))), therm12(code_at(v(code)) + 1), v(code), {vdd})
bt13 t13d 0 v = select(therm13(code_at(v(code))), therm13(code_at(v(code)) + 1), v(code), {vdd})
bt14 t14d 0 v = select(therm14(code_at(v(code))), therm14(code_at(v(code)) + 1), v(code), {vdd})
bt15 t15d 0 v = select(therm15(code_at(v(code))), therm15(code_at(v(code)) + 1), v(code), {vdd})
bb0 b0d 0 v = select(bin0(code_at(v(code))), bin0(code_at(v(code)) + 1), v(code), {vdd})
bb1 b1d 0 v = select(bin1(code_at(v(code))), bin1(code_at(v(code)) + 1), v(code), {vdd})
bb2 b2d 0 v = select(bin2(code_at(v(code))), bin2(code_at(v(code)) + 1), v(code), {vdd})
bb3 b3d 0 v = select(bin3(code_at(v(code))), bin3(code_at(v(code)) + 1), v(code), {vdd})

* each select through a standard cell's output resistance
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
* sweep, then keep the integer codes
dc vcode 0 255 0.01
let sweep = v(vout)
let settled = vector(256)
let index = 0
while index < 256
  let settled[index] = sweep[100*index]
  let index = index + 1
end
setplot new
let code = vector(256)
let vout = dc1.settled
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat vout
setplot dc1

* headroom of the first unary cell: dump switch on at code 0, output switch on at code 255
alter vcode dc=0
op
let unit_0 = 1000*(@n.xdut.xcore.xarray.xu8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xarray.xu8.nsg13_lv_nmos[vdss])
let cascode_0 = 1000*(@n.xdut.xcore.xarray.xc8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xarray.xc8.nsg13_lv_nmos[vdss])
let switch_0 = 1000*(@n.xdut.xcore.xst1.xdump.nsg13_lv_nmos[vds] - @n.xdut.xcore.xst1.xdump.nsg13_lv_nmos[vdss])
let vref_0 = 1000*v(xdut.xcore.vref)
echo "unit_margin_0_mv = $&unit_0"
echo "cascode_margin_0_mv = $&cascode_0"
echo "switch_margin_0_mv = $&switch_0"
echo "vref_mv = $&vref_0"

alter vcode dc=255
op
let unit_255 = 1000*(@n.xdut.xcore.xarray.xu8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xarray.xu8.nsg13_lv_nmos[vdss])
let cascode_255 = 1000*(@n.xdut.xcore.xarray.xc8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xarray.xc8.nsg13_lv_nmos[vdss])
let switch_255 = 1000*(@n.xdut.xcore.xst1.xout.nsg13_lv_nmos[vds] - @n.xdut.xcore.xst1.xout.nsg13_lv_nmos[vdss])
let output_255 = 1000*(@n.xdut.xcore.xamp.xout.nsg13_lv_pmos[vds] - @n.xdut.xcore.xamp.xout.nsg13_lv_pmos[vdss])
let vdrv_255 = 1000*v(xdut.xcore.vdrv)
let vdrv_room = 1000*(v(vdd) - v(xdut.xcore.vdrv))
echo "unit_margin_255_mv = $&unit_255"
echo "cascode_margin_255_mv = $&cascode_255"
echo "switch_margin_255_mv = $&switch_255"
echo "output_margin_255_mv = $&output_255"
echo "vdrv_mv = $&vdrv_255"
echo "vdrv_below_vdd_mv = $&vdrv_room"
.endc
.end
