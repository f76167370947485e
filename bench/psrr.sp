SHIM supply rejection with the reference from a source on vdd
.include cells/shim_core.spice
.include cells/shim_dac.spice

* supply: 1 V of AC feeds the DAC, the reference source and the selects
vdd vdd 0 dc {vdd} ac 1
.include bench/iref_source.inc

vcode code 0 0
erail select_rail 0 vdd 0 1
.include bench/code_selects.inc

xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vout shim_dac
cload vout 0 10p

.control
* operating point and 1 kHz response at codes 0 and 255
save v(vdd) v(iref) v(vout) i(vsource)
op
ac lin 1 1k 1k
alter vcode dc = 255
op
ac lin 1 1k 1k

* one row a code
* The source's current follows vdd - v(iref), because every node of the source moves with vdd.
setplot new
let code = vector(2)
let code[1] = 255
let vdd_dc = vector(2)
let pin_dc = vector(2)
let vout_re = vector(2)
let vout_im = vector(2)
let vdd_re = vector(2)
let vdd_im = vector(2)
let pin_re = vector(2)
let pin_im = vector(2)
let source_re = vector(2)
let source_im = vector(2)
let vdd_dc[0] = op1.v(vdd)
let vdd_dc[1] = op2.v(vdd)
let pin_dc[0] = op1.v(iref)
let pin_dc[1] = op2.v(iref)
let vout_re[0] = real(ac1.v(vout))
let vout_re[1] = real(ac2.v(vout))
let vout_im[0] = imag(ac1.v(vout))
let vout_im[1] = imag(ac2.v(vout))
let vdd_re[0] = real(ac1.v(vdd))
let vdd_re[1] = real(ac2.v(vdd))
let vdd_im[0] = imag(ac1.v(vdd))
let vdd_im[1] = imag(ac2.v(vdd))
let pin_re[0] = real(ac1.v(iref))
let pin_re[1] = real(ac2.v(iref))
let pin_im[0] = imag(ac1.v(iref))
let pin_im[1] = imag(ac2.v(iref))
let source_re[0] = real(ac1.i(vsource))
let source_re[1] = real(ac2.i(vsource))
let source_im[0] = imag(ac1.i(vsource))
let source_im[1] = imag(ac2.i(vsource))
setscale code
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd_dc pin_dc vout_re vout_im vdd_re vdd_im pin_re pin_im source_re source_im
.endc
.end
