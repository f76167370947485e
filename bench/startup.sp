SHIM power-up from a dead supply with a held code
.include cells/shim_core.spice
.include cells/shim_dac.spice

* supply ramps from 0 in 5 us; its DC value serves the settled levels
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})

* reference: the bench's 10 uA through a PMOS mirror on vdd, so iref never rises above the supply
ibench mirror 0 10u
xmirrord mirror mirror vdd vdd sg13_lv_pmos w=20u l=2u
xmirror iref mirror vdd vdd sg13_lv_pmos w=20u l=2u
rsrc iref 0 10meg
csrc iref 0 1p

* selects follow the supply
vcode code 0 0
erail select_rail 0 vdd 0 1
.include bench/code_selects.inc

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
* settle codes 0, 255 and the held codes at full supply
alter vcode dc = 0
op
alter vcode dc = 255
op
alter vcode dc = 170
op
setplot new
let vout = vector(3)
let vout[0] = op1.v(vout)
let vout[1] = op2.v(vout)
let vout[2] = op3.v(vout)
let code = vector(3)
let code[1] = 255
let code[2] = 170
setscale code
set wr_singlescale
set wr_vecnames
wrdata startup_levels.dat vout

* power up from 0 V with each code held
save v(vout) i(vdd)
foreach code 0 170 255
  alter vcode dc = $code
  tran 2n 20u 0 20n
  wrdata startup_{$code}.dat v(vout) i(vdd)
end
.endc
.end
