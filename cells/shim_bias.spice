* SHIM bias generator
.subckt shim_bias vdd vss iref vbn vbc vbamp vref vdrv

* reference
* 10 units under 16 cascodes, so the reference drain sits a little above the unit drains
xrefc iref vbc sref vss sg13_lv_nmos w=2u l=1u m=16
xref sref gate vss vss sg13_lv_nmos w=4u l=2u m=10
* pin capacitor: 8.4 pF makes the pin the dominant pole of the reference loop
xciref iref vss cap_cmim w=75u l=75u

* reference loop
* The pair holds the pin a little above vtg, a level referred to vss, and its mirror drives
* the unit gate as a current into rppd. The gate has no diode, whose margin would vanish on
* fast devices at 105 C.
* pair: the pin against vtg, a level from the threshold-difference current that the unit
* gate does not move, so no second loop closes through the target; 4:1 in width for about
* 40 mV of offset
xea la iref ea vss sg13_lv_nmos w=8u l=2u
xeb vdd vtg eb vss sg13_lv_nmos w=32u l=2u ng=4
xrea ea et vss rppd w=0.5u l=19u
xreb eb et vss rppd w=0.5u l=19u
* tail: 26 kohm to vss. A tail copied from the unit gate would close a second loop through
* the gate, positive and with a gain near the gate voltage over nVt, so the tail is rppd, which
* also starts the loop from a dead supply as soon as the pin rises.
xret et vss vss rppd w=0.5u l=50u
* start-up: a thick-oxide device that conducts only while the pin is far above the gate
xsu vdd iref gate vss sg13_hv_nmos w=40u l=1u ng=4
* mirror: 1:4 into the gate resistor
xpla la la vdd vdd sg13_lv_pmos w=8u l=2u
xplb gate la vdd vdd sg13_lv_pmos w=8u l=2u m=4
xrg gate vss vss rppd w=0.5u l=29u
* gate line to the array, 10 kohm, filtering the gate
xrn gate vbn vss rppd w=0.5u l=20u

* amplifier bias
* a second copy into a matched resistor, so the kicks that a large update puts on vbamp stay
* off the unit gate
xpav vbamp la vdd vdd sg13_lv_pmos w=8u l=2u m=4
xrga vbamp vss vss rppd w=0.5u l=29u
xcba vbamp vss cap_cmim w=30u l=30u

* current mirror
* 5 units into the PMOS diode, about 5 uA
xmir ymir gate vss vss sg13_lv_nmos w=4u l=2u m=5
xmirc pbias iref ymir vss sg13_lv_nmos w=2u l=1u m=6
xpd pbias pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* cascode gate of the PMOS copies, about one PMOS Vsg plus 0.25 V below vdd
xcgn vcp vbn vss vss sg13_lv_nmos w=4u l=2u m=2
xcgp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.3u
* cascode gate of the fold, higher, because the fold node sits near 0.7 V on slow devices
xcfn vcf vbn vss vss sg13_lv_nmos w=4u l=2u m=2
xcfp vcf vcf vdd vdd sg13_lv_pmos w=1u l=1.4u

* ptat current
* 40 units at the unit gate over 15.6 kohm run at an eighth of the unit density, so about
* 5 uA flows and rises with temperature as the stack's Vdsat does
xb pxd vbn px vss sg13_lv_nmos w=4u l=2u m=40
xrp px vss vss rppd w=1u l=60u
* cascode on the thick-oxide diode, which leaves the ptat units more drain room than vbc
xbc pptat hdv pxd vss sg13_lv_nmos w=2u l=1u m=52
xpb pptat pptat vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* threshold-difference current
* A thick-oxide diode against a thin-oxide device: the difference of their gate-source voltages
* in rppd. At the kit's corners that move both oxide families alike the two thresholds move
* together, so the current is set by a difference that hardly moves, and its copies into a
* matched rppd give a level that the sheet resistance does not move. A skew between the two
* families, which the kit corners independently, moves the level.
xph yh pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xphc hdv vcp yh vdd sg13_lv_pmos w=16u l=0.5u ng=2
xhd hdv hdv vss vss sg13_hv_nmos w=10u l=1u m=8
xdvn fz hdv rdv vss sg13_lv_nmos w=4u l=2u m=20
xrdv rdv vss vss rppd w=1u l=102.5u
* fold: a fixed current from above, the thin-oxide device takes its share and a thick-oxide
* diode the rest. The diode holds the drain at a level referred to vss, so the supply does not
* reach the thin-oxide device, and copies of the fixed current less copies of the diode's give
* the threshold-difference current.
xpf yf pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=3
xpfc fz vcf yf vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=3
xfd fz fz vss vss sg13_hv_nmos w=10u l=1u ng=2

* stack levels
* Every level is a current from a cascoded PMOS copy into rppd, at least a thousand times the
* resistance it feeds, so the supply hardly moves it.
* unit drain level: 3 ptat copies and the cascode replica's current in 9 kohm
xpu yu pptat vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=3
xpuc slev vcp yu vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=3
xru slev vss vss rppd w=1u l=34u
* switch source level: 8 fixed-current copies less 2 fold-diode copies (twice the
* threshold-difference current and two thirds of the fixed current) and 7 ptat copies, in
* 5.93 kohm. 19 units sink the switch replica's 19 uA again, so it does not flow in the resistor.
xpl yl pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=8
xplc clev vcp yl vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=8
xplp ylp pptat vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=7
xplpc clev vcp ylp vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=7
xfl clev fz vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2
xsl clev vbn vss vss sg13_lv_nmos w=4u l=2u m=19
xrl clev vss vss rppd w=1u l=22.5u
* 1 pF holds the level while the drivers draw on vdrv at a carry
xcl clev vss cap_cmim w=26u l=26u

* cascode and switch replicas
* cascode replica: 4 cascode units on the unit drain level, 1.6 times the unit density, for
* 50 mV of margin on the diode itself on fast devices at 105 C
xpc yc pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xpcc vbc vcp yc vdd sg13_lv_pmos w=16u l=0.5u ng=2
xcr vbc vbc slev vss sg13_lv_nmos w=2u l=1u m=4
* on-switch replica: 18 switch units (0.5/1 um) on the switch source level, 19 uA, so vdrv
* recovers within 200 ns after a carry
xps vdrv pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=3
xsr vdrv vdrv clev vss sg13_lv_nmos w=0.5u l=1u m=18

* pin target: one fixed-current copy less one fold-diode copy, the threshold-difference current,
* in 42 kohm
xpt yt pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=3
xptc vtg vcp yt vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=3
xft vtg fz vss vss sg13_hv_nmos w=10u l=1u ng=2
xrt vtg vss vss rppd w=0.5u l=81u
xct vtg vss cap_cmim w=20u l=20u

* reference level
* vref is the top of the span less a replica of the span. The top is 3.5 times the
* threshold-difference current and one ptat copy, which flattens its temperature slope, in 17
* times Rf; the replica is 15 unit currents in the same resistor, so the sheet resistance moves
* vref and not vout at code 255.
xpv yv pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=21
xpvp yvp pptat vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xpvpc vref vcp yvp vdd sg13_lv_pmos w=16u l=0.5u ng=2
xpvc vref vcp yv vdd sg13_lv_pmos w=8u l=0.5u m=21
xfv vref fz vss vss sg13_hv_nmos w=5u l=1u m=7
xsv vref vbn vss vss sg13_lv_nmos w=4u l=2u m=15
xrv vref vss vss rppd w=2u l=152.8u

* bypass
* vref: 5.4 pF beside the amplifier's input
* vdrv: 15 pF holds the drivers' supply through a carry, when up to 31 unit switch gates charge at once
xcvr vref vss cap_cmim w=60u l=60u
xcvd vdrv vss cap_cmim w=100u l=100u
.ends shim_bias
