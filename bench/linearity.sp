SHIM linearity, 256-code static sweep
.include cells/shim_core.spice
.include cells/shim_dac.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p

* code staircase
* Every code from 0 to 255 is held for 1 us, and the output at the end of each microsecond is
* its settled DC level (DNL and INL within 3e-4 LSB of a .dc sweep at tt). ngspice's .dc loses the
* drivers inside the amplifier loop at most code changes at the slow and fast corners and
* falls back to gmin stepping, which makes a run take several minutes.
.include bench/linearity_staircase.inc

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

* looser time-step control
* Only the settled level at the end of each code is used. With chgtol 1e-12 the truncation error
* no longer limits the step, which grows from each code change up to the 50 ns largest step. Keep
* the largest step at 50 ns, because at 100 ns the levels moved by up to 0.023 LSB (ff_hot).
* KLU saved a third of the time but failed the operating point of 3 of the 40 Monte Carlo samples
* at ss_cold, where ngspice's own sparse solver finds it in all 40.
.option trtol=20 chgtol=1e-12

.control
* deselect the transient fallback of the operating point
* When Newton, gmin and source stepping all fail, ngspice 45 silently takes the state at the end of
* a 10 us transient instead, which can leave the drivers' latches undecided. Without the fallback
* a failed operating point, of op or of tran, is an ngspice error, and the error voids the run.
optran 1 1 1 0 0 0

* bias levels and saturation margins at code 0
op
let vref_0 = 1000*v(xdut.xcore.vref)
let vdrv_0 = 1000*v(xdut.xcore.vdrv)
let vdrv_room = 1000*(v(vdd) - v(xdut.xcore.vdrv))
echo "vref_mv = $&vref_0"
echo "vdrv_mv = $&vdrv_0"
echo "vdrv_below_vdd_mv = $&vdrv_room"
set margin_code = 0
.include bench/margins.ctl

* staircase, sampled at the end of every code
setplot op1
save v(vout)
tran 1u 256u 0 50n
linearize v(vout)
let steps = v(vout)
* start from zeros, so that codes the transient never reached cannot read as a straight line
let settled = 0*vector(256)
let index = 0
while index < 256
  let settled[index] = steps[index + 1]
  let index = index + 1
end
setplot new
let code = vector(256)
let vout = tran2.settled
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat vout

* saturation margins at code 255, the last state of the staircase
set margin_code = 255
.include bench/margins.ctl
.endc
.end
