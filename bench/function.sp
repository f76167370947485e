SHIM function, a search-shaped code sequence through the logic
.include cells/shim_core.spice
.include cells/shim_dac.spice
.include bench/shim_logic.inc
.include bench/function_codes.inc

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
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 shim_logic_cosim
xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

* looser time-step control
* The bench judges only the settled output of each update, which trtol 20 and chgtol 1e-13 leave
* in place, as in the linearity bench.
.option trtol=20 chgtol=1e-13

.control
save v(vout) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 28.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vout) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
