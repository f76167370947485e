* SHIM bias generator
.subckt shim_bias vdd vss iref vbn vbc vbamp vref vdrv

* reference
* 10 units under 12 cascodes. The cascodes run at five sixths of the unit density, so the
* reference drain sits 14 to 25 mV above the unit drains and the reference unit keeps 50 mV out
* of triode at 1.08 V and 105 C, where the unit drains cannot. The span loses about 0.5%.
xrefc iref vbc sref vss sg13_lv_nmos w=2u l=1u m=12
xref sref gate vss vss sg13_lv_nmos w=4u l=2u m=10
* The unit gate is only 0.14 V on fast devices at 105 C, below what the reference cascode and
* unit need in series, so a follower lifts the pin one gate-source voltage above it. The pin
* then sits at 0.5 to 0.9 V.
* follower: long and narrow for a gate-source voltage of 0.35 to 0.55 V at 4 to 8 uA
xfol vdd iref gate vss sg13_lv_nmos w=4u l=8u
* follower load: 36 kohm
xrf gate vss vss rppd w=0.5u l=70u
* pin capacitor: 4.5 pF makes the pin the dominant pole of the reference loop
xciref iref vss cap_cmim w=55u l=55u
* gate lines to the array and the amplifier, 10 kohm each, filtering the gates
xrn gate vbn vss rppd w=0.5u l=20u
xra gate vbamp vss rppd w=0.5u l=20u

* current mirror
* 5 units into the PMOS diode, about 6 uA
xmir pbias gate vss vss sg13_lv_nmos w=4u l=2u m=5
xpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u

* ptat current
* 40 units at the unit gate over 15.6 kohm run at an eighth of the unit density, so about
* 5 uA flows and rises with temperature as the stack's Vdsat does
xb pxd vbn px vss sg13_lv_nmos w=4u l=2u m=40
xrp px vss vss rppd w=1u l=60u
* cascode: 52 cascode units at the cascode gate, holding the drain away from vdd; the low
* density keeps xb's drain 50 mV out of triode on slow devices at 105 C
xbc pptat vbc pxd vss sg13_lv_nmos w=2u l=1u m=52
xpb pptat pptat vdd vdd sg13_lv_pmos w=8u l=2u

* stack levels
* Each level is mostly the ptat current in rppd, so it follows the Vdsat of the weak-inversion
* devices below it, and the process corner hardly moves it.
* vref: 4 ptat copies and 5 uA fixed in 21.6 kohm
xpv vref pptat vdd vdd sg13_lv_pmos w=8u l=2u m=4
xpw vref pbias vdd vdd sg13_lv_pmos w=6.5u l=2u
xrv vref vss vss rppd w=1u l=83.3u
* switch source level: 10 ptat copies and the switch replica's 19 uA in 5.93 kohm
xpl clev pptat vdd vdd sg13_lv_pmos w=8u l=2u m=10
xrl clev vss vss rppd w=1u l=22.5u
* 1 pF holds the level while the drivers draw on vdrv at a carry
xcl clev vss cap_cmim w=26u l=26u
* unit drain level: 3 ptat copies and the cascode replica's 6.5 uA in 9 kohm
xpu slev pptat vdd vdd sg13_lv_pmos w=8u l=2u m=3
xru slev vss vss rppd w=1u l=34.7u

* cascode and switch replicas
* cascode replica: 5 cascode units on the unit drain level
* At the unit density the diode sat 50 mV from triode on fast devices at 105 C, so it runs 1.3
* times denser. vbc then sits about 10 mV higher, and the unit drain level is 10 mV lower to
* keep the unit drains in place.
xpc vbc pbias vdd vdd sg13_lv_pmos w=8u l=2u
xcr vbc vbc slev vss sg13_lv_nmos w=2u l=1u m=5
* on-switch replica: 18 switch units (0.5/1 um) at the unit density on the switch source level, and
* 19 uA, so vdrv recovers within 200 ns after a carry
xps vdrv pbias vdd vdd sg13_lv_pmos w=8u l=2u m=3
xsr vdrv vdrv clev vss sg13_lv_nmos w=0.5u l=1u m=18

* low-supply clamp
* At 1.08 V and 105 C the levels leave the output stage too little room at code 255. The clamp
* compares vref, lifted by a ptat drop, with ct, which sits below vdd by a fixed current in
* rppd and so falls as the span rises. When vref wins it draws current out of the ptat diode
* (0.8 to 1.4 uA at 1.08 V and 105 C) and lowers vref and both levels together.
* xko holds it idle until the comparator passes 4.6 uA, which keeps it off at 1.08 V and -40 C
* and at every corner of 1.2 V and above, where it would add supply ripple to vref.
* ct: 7 uA from 5 units in 52 kohm
xrt vdd ct vss rppd w=1u l=201u
xst ct gate vss vss sg13_lv_nmos w=4u l=2u m=5
* ptat lift: one ptat copy in 25 kohm
xpx ltop pptat vdd vdd sg13_lv_pmos w=8u l=2u
xrx ltop vref vss rppd w=1u l=96u
* comparator: matched pair on a 21 kohm tail
xm1 ka ltop cs vss sg13_lv_nmos w=8u l=1u
xm2 vdd ct cs vss sg13_lv_nmos w=8u l=1u
xrtc cs vss vss rppd w=0.5u l=40u
* comparator load: xk2 copies xk1 1:1 into the ptat diode, and is off while the clamp is idle
* triode: xk1 carries no current while the clamp is idle, so its Vds is near zero, and as a
* diode it is saturated whenever it conducts
xk1 ka ka vdd vdd sg13_lv_pmos w=4u l=1u
* triode: xko holds ka near vdd while the clamp is idle, and sets the idle band (4.6 uA)
xko ka pbias vdd vdd sg13_lv_pmos w=6u l=2u
xk2 pptat ka vdd vdd sg13_lv_pmos w=4u l=1u

* bypass
* vref: 5.4 pF beside the amplifier's input
* The vref pole also holds the low-supply clamp's phase margin: vref and ltop move together at
* the comparator, so this capacitor slows the clamp's four-copy path and leaves the one-copy lift
* to cross unity. Below about 2.5 pF the margin falls under 45 deg at 1.08 V and 105 C.
* vdrv: 15 pF holds the drivers' supply through a carry, when up to 31 unit switch gates charge at once
xcvr vref vss cap_cmim w=60u l=60u
xcvd vdrv vss cap_cmim w=100u l=100u
.ends shim_bias
