SHIM array cell currents at a fixed drain level
vbench bench 0 {vdd}

* reference current through its source impedance
iiref bench vbc 10u
rsrc vbc 0 10meg
csrc vbc 0 1p

* bias replica: 10 units under 10 cascodes take iref, and the cascode gate sits 10 uA x 30 kohm
* of rppd above the unit gate, which puts the unit drains near 0.18 V as in the DAC
xrbias vbc vbn 0 rppd w=0.5u l=44u
xrefc vbn vbc sref 0 sg13_lv_nmos w=2u l=1u m=10
xref sref vbn 0 0 sg13_lv_nmos w=4u l=2u m=10

* every drain held near vref, each through its own ammeter
vhold hold 0 0.55
vc1 hold c1 0
vc2 hold c2 0
vc3 hold c3 0
vc4 hold c4 0
vc5 hold c5 0
vc6 hold c6 0
vc7 hold c7 0
vc8 hold c8 0
vc9 hold c9 0
vc10 hold c10 0
vc11 hold c11 0
vc12 hold c12 0
vc13 hold c13 0
vc14 hold c14 0
vc15 hold c15 0
vcb0 hold cb0 0
vcb1 hold cb1 0
vcb2 hold cb2 0
vcb3 hold cb3 0

xdut 0 vbn vbc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3 shim_array

.control
op
set wr_singlescale
set wr_vecnames
wrdata array_currents.dat i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10) i(vc11) i(vc12) i(vc13) i(vc14) i(vc15) i(vcb0) i(vcb1) i(vcb2) i(vcb3)
let unit_drain = 1000*v(sref)
echo "reference_drain_mv = $&unit_drain"
.endc
.end
