SHIM settling, 127 to 128 through the logic
.include cells/shim_core.spice
.include cells/shim_dac.spice
.include bench/shim_logic.inc
.include bench/settling_codes.inc

* binary selects against thermometer selects (s), positive when the binary group is late
.param skew=0

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* clock, reset and code bus through 1 kohm with 1 ns edges onto the logic's pins
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrst rsts 0 pwl(0 0 200n 0 201n {vdd})
rclk clks clk 1k
rrst rsts rst_n 1k
cclk clk 0 5f
crst rst_n 0 5f
rcode7 code7s code7 1k
rcode6 code6s code6 1k
rcode5 code5s code5 1k
rcode4 code4s code4 1k
rcode3 code3s code3 1k
rcode2 code2s code2 1k
rcode1 code1s code1 1k
rcode0 code0s code0 1k
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

xlogic vdd 0 rst_n clk code7 code6 code5 code4 code3 code2 code1 code0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 shim_logic_cosim skew={skew}
xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
save v(vout) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* save gates, thresholds and cell node of every switch pair, and the drivers' supply
* A dot after $select would be read as part of the variable's name, so it is braced there.
save v(xdut.xcore.vdrv)
foreach select t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
  save v(xdut.xcore.xsteer.sp$select) v(xdut.xcore.xsteer.sn$select)
  save @n.xdut.xcore.xsteer.xs{$select}.xout.nsg13_lv_nmos[vth] @n.xdut.xcore.xsteer.xs{$select}.xdump.nsg13_lv_nmos[vth]
end
foreach cell c8 c7 c9 c6 c10 c5 c11 c4 c12 c3 c13 c2 c14 c1 c15 cb0 cb1 cb2 cb3
  save v(xdut.xcore.$cell)
end

tran 1n 4.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(vout) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* name the switch columns by select
let clk = v(clk)
let vdrv = v(xdut.xcore.vdrv)
set columns = ( clk vdrv )
foreach select t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
  let sp_$select = v(xdut.xcore.xsteer.sp$select)
  let sn_$select = v(xdut.xcore.xsteer.sn$select)
  let vth_out_$select = @n.xdut.xcore.xsteer.xs{$select}.xout.nsg13_lv_nmos[vth]
  let vth_dump_$select = @n.xdut.xcore.xsteer.xs{$select}.xdump.nsg13_lv_nmos[vth]
  set columns = ( $columns sp_$select sn_$select cell_$select vth_out_$select vth_dump_$select )
end

* cell node of each select, as the steering row wires them
let cell_t1 = v(xdut.xcore.c3)
let cell_t2 = v(xdut.xcore.c4)
let cell_t3 = v(xdut.xcore.c6)
let cell_t4 = v(xdut.xcore.c2)
let cell_t5 = v(xdut.xcore.c8)
let cell_t6 = v(xdut.xcore.c12)
let cell_t7 = v(xdut.xcore.c1)
let cell_t8 = v(xdut.xcore.c5)
let cell_t9 = v(xdut.xcore.c7)
let cell_t10 = v(xdut.xcore.c13)
let cell_t11 = v(xdut.xcore.c11)
let cell_t12 = v(xdut.xcore.c15)
let cell_t13 = v(xdut.xcore.c9)
let cell_t14 = v(xdut.xcore.c14)
let cell_t15 = v(xdut.xcore.c10)
let cell_b0 = v(xdut.xcore.cb0)
let cell_b1 = v(xdut.xcore.cb1)
let cell_b2 = v(xdut.xcore.cb2)
let cell_b3 = v(xdut.xcore.cb3)
wrdata switching.dat $columns
.endc
.end
