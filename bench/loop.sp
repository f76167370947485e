SHIM loop gain, broken between vg and vn
.include cells/shim_core.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* select levels, set for each code below, through a standard cell's output resistance
vst1 st1 0 0
bt1 t1d 0 v = {vdd}*v(st1)
vst2 st2 0 0
bt2 t2d 0 v = {vdd}*v(st2)
vst3 st3 0 0
bt3 t3d 0 v = {vdd}*v(st3)
vst4 st4 0 0
bt4 t4d 0 v = {vdd}*v(st4)
vst5 st5 0 0
bt5 t5d 0 v = {vdd}*v(st5)
vst6 st6 0 0
bt6 t6d 0 v = {vdd}*v(st6)
vst7 st7 0 0
bt7 t7d 0 v = {vdd}*v(st7)
vst8 st8 0 0
bt8 t8d 0 v = {vdd}*v(st8)
vst9 st9 0 0
bt9 t9d 0 v = {vdd}*v(st9)
vst10 st10 0 0
bt10 t10d 0 v = {vdd}*v(st10)
vst11 st11 0 0
bt11 t11d 0 v = {vdd}*v(st11)
vst12 st12 0 0
bt12 t12d 0 v = {vdd}*v(st12)
vst13 st13 0 0
bt13 t13d 0 v = {vdd}*v(st13)
vst14 st14 0 0
bt14 t14d 0 v = {vdd}*v(st14)
vst15 st15 0 0
bt15 t15d 0 v = {vdd}*v(st15)
vsb0 sb0 0 0
bb0 b0d 0 v = {vdd}*v(sb0)
vsb1 sb1 0 0
bb1 b1d 0 v = {vdd}*v(sb1)
vsb2 sb2 0 0
bb2 b2d 0 v = {vdd}*v(sb2)
vsb3 sb3 0 0
bb3 b3d 0 v = {vdd}*v(sb3)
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

xcore vdd 0 iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vn vg vout shim_core
cload vout 0 10p

* double injection at the break, so vg keeps the input pair's load
vinj vg vn dc 0 ac 1
iinj 0 vg dc 0 ac 0

.control
.include bench/loop_gain.ctl
* code 0
alter vst1 dc = 0
alter vst2 dc = 0
alter vst3 dc = 0
alter vst4 dc = 0
alter vst5 dc = 0
alter vst6 dc = 0
alter vst7 dc = 0
alter vst8 dc = 0
alter vst9 dc = 0
alter vst10 dc = 0
alter vst11 dc = 0
alter vst12 dc = 0
alter vst13 dc = 0
alter vst14 dc = 0
alter vst15 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 100 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 1g
let vx1 = ac1.v(vg)
let ix1 = ac1.i(vinj)
let vx2 = v(vg)
let ix2 = i(vinj)
let gain = loop_gain(vx1, ix1, vx2, ix2)
wrdata loop_0.dat gain

* code 128
alter vst1 dc = 1
alter vst2 dc = 1
alter vst3 dc = 1
alter vst4 dc = 1
alter vst5 dc = 1
alter vst6 dc = 1
alter vst7 dc = 1
alter vst8 dc = 1
alter vst9 dc = 0
alter vst10 dc = 0
alter vst11 dc = 0
alter vst12 dc = 0
alter vst13 dc = 0
alter vst14 dc = 0
alter vst15 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 100 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 1g
let vx1 = ac3.v(vg)
let ix1 = ac3.i(vinj)
let vx2 = v(vg)
let ix2 = i(vinj)
let gain = loop_gain(vx1, ix1, vx2, ix2)
wrdata loop_128.dat gain

* code 255
alter vst1 dc = 1
alter vst2 dc = 1
alter vst3 dc = 1
alter vst4 dc = 1
alter vst5 dc = 1
alter vst6 dc = 1
alter vst7 dc = 1
alter vst8 dc = 1
alter vst9 dc = 1
alter vst10 dc = 1
alter vst11 dc = 1
alter vst12 dc = 1
alter vst13 dc = 1
alter vst14 dc = 1
alter vst15 dc = 1
alter vsb0 dc = 1
alter vsb1 dc = 1
alter vsb2 dc = 1
alter vsb3 dc = 1
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 100 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 1g
let vx1 = ac5.v(vg)
let ix1 = ac5.i(vinj)
let vx2 = v(vg)
let ix2 = i(vinj)
let gain = loop_gain(vx1, ix1, vx2, ix2)
wrdata loop_255.dat gain

.endc
.end
