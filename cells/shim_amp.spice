* SHIM output amplifier
.subckt shim_amp vdd vss vref vn vg vout vbamp

* local bias
* vbamp is the unit gate, so every NMOS bias device here is a unit-density mirror
* 5 units, 6.5 uA
xbiasn vbp vbamp vss vss sg13_lv_nmos w=4u l=2u m=5
* PMOS diode and copy: wide for a low Vdsat, so the copy keeps room below vdd at 1.08 V
xbiasp vbp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xcascp vbcas vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2

* cascode gate
* replica of a cascode at its current density, on a ptat step above the pair sources
xcascd vbcas vbcas shift vss sg13_lv_nmos w=20u l=1u ng=4
* triode: xsc shares the replica's gate and runs in triode by design. With xcascd it drops
* about 4 kT/q, so the pair drains sit one Vdsat plus 55 to 70 mV above the sources at every
* corner. xrm adds 30 mV that does not scale with temperature.
xsc shift vbcas sc vss sg13_lv_nmos w=2u l=1u
xrm sc mid vss rppd w=1u l=17u

* input pair
* pair: W/L 24 puts the gate-source voltage where the tails keep room at -40 C and the
* cascodes keep room at 1.08 V and 105 C, with vref between 0.5 and 0.68 V
xpair1 drn1 vref src1 vss sg13_lv_nmos w=48u l=2u ng=8
xpair2 drn2 vn src2 vss sg13_lv_nmos w=48u l=2u ng=8
* degeneration: 1.5 kohm each side, trims the spread of GBW
xdegen1 src1 mid vss rppd w=1u l=5.5u b=0
xdegen2 mid src2 vss rppd w=1u l=5.5u b=0
* The cascode-gate current returns through the tails, so each pair device carries 13 uA.
* tail: 15 units each side, 16 uA
xtail1 src1 vbamp vss vss sg13_lv_nmos w=4u l=2u m=15
xtail2 src2 vbamp vss vss sg13_lv_nmos w=4u l=2u m=15

* cascodes
* cascode: wide for a low Vgs, 13 uA
xcasc1 stage1 vbcas drn1 vss sg13_lv_nmos w=50u l=1u ng=10
xcasc2 mirror vbcas drn2 vss sg13_lv_nmos w=50u l=1u ng=10

* mirror load
* load: about the current density of the output device, 13 uA
xload1 mirror mirror vdd vdd sg13_lv_pmos w=180u l=1u ng=18
xload2 stage1 mirror vdd vdd sg13_lv_pmos w=180u l=1u ng=18

* output stage
* output: 315 uA in weak inversion, wide for a Vdsat of 145 mV at 105 C and a low gate-source
* voltage, which leaves the first stage more room below stage1
xout vout stage1 vdd vdd sg13_lv_pmos w=2400u l=0.5u ng=240
* sink: 50 units, 64 uA
xsink vout vbamp vss vss sg13_lv_nmos w=4u l=2u m=50

* compensation
* Miller capacitor: 4.7 pF, GBW about 4.8 MHz at tt
xmiller stage1 zero cap_cmim w=56u l=56u
* nulling resistor: 580 ohm, about 3 / gm of the output device
xnull zero vout vss rppd w=1u l=2u b=0

* feedback resistor
* Rf: 1.17 kohm at tt; span 260 mV at ss, -40 C with rppd at its low end, which leaves three
* sigma of mismatch above 250 mV
xrf vout vg vss rppd w=2u l=8.77u b=0
.ends
