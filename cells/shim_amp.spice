* SHIM output amplifier
.subckt shim_amp vdd vss vref vn vg vout vbamp

* local bias
* vbamp unit, 5 uA
xbiasn vbp vbamp vss vss sg13_lv_nmos w=2u l=2u
* pmos bias diode and its two copies, 5 uA each
xbiasp vbp vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xtailp vbtail vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xcascp vbcas vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
* tail diode: 5x the vbamp width, so the tails sit about 45 mV further from triode
xtaild vbtail vbtail vss vss sg13_lv_nmos w=10u l=2u ng=2
* cascode replica: 0.4 of a cascode at 5 uA, same current density
xcascd vbcas vbcas shift vss sg13_lv_nmos w=20u l=1u ng=4
* level shift: 5 uA x 26.5 kohm holds the pair drain about 0.14 V above its source
xshift shift mid vss rppd w=0.5u l=52u b=0

* input pair
* pair: W/L 80 keeps it in weak inversion, so the tail stays in saturation at vref 0.48 V
xpair1 drn1 vref src1 vss sg13_lv_nmos w=160u l=2u ng=32
xpair2 drn2 vn src2 vss sg13_lv_nmos w=160u l=2u ng=32
* degeneration: 1.5 kohm each side, trims the spread of GBW
xdegen1 src1 mid vss rppd w=1u l=5.5u b=0
xdegen2 mid src2 vss rppd w=1u l=5.5u b=0

* The level-shift current returns through the tails, so each pair device carries 12.5 uA.
* tail: 3 units of the tail diode on each side, 15 uA
xtail1 src1 vbtail vss vss sg13_lv_nmos w=10u l=2u ng=2 m=3
xtail2 src2 vbtail vss vss sg13_lv_nmos w=10u l=2u ng=2 m=3

* cascodes
* cascode: wide for a low Vgs, 12.5 uA
xcasc1 stage1 vbcas drn1 vss sg13_lv_nmos w=50u l=1u ng=10
xcasc2 mirror vbcas drn2 vss sg13_lv_nmos w=50u l=1u ng=10

* mirror load
* load: about the current density of the output device, 12.5 uA
xload1 mirror mirror vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xload2 stage1 mirror vdd vdd sg13_lv_pmos w=30u l=1u ng=3

* output stage
* output: 305 uA in weak inversion, Vsd - Vdsat about 0.1 V at code 255 and 1.08 V
xout vout stage1 vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40
* sink: 10 units of the vbamp device, 50 uA
xsink vout vbamp vss vss sg13_lv_nmos w=2u l=2u m=10

* compensation
* Miller capacitor: 4.7 pF, GBW about 7 MHz at tt
xmiller stage1 zero cap_cmim w=56u l=56u
* nulling resistor: 580 ohm, about 3 / gm of the output device
xnull zero vout vss rppd w=1u l=2u b=0

* feedback resistor
* Rf: 1.0 kohm at tt and 1.09 kohm at ss_cold, a span of 256 mV and 279 mV
xrf vout vg vss rppd w=2u l=7.5u b=0
.ends
