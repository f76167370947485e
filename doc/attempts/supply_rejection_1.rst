Supply rejection, attempt 1: a bias generator referred to vss
=============================================================

Design: the low-supply clamp and the follower were taken out of the bias generator, and every
level was fed from a source that the supply does not move.

- vref is the top of the span less a replica of the span. The top comes from a current set by
  the difference between the gate-source voltages of a thick-oxide NMOS diode (sg13_hv_nmos)
  and a thin-oxide NMOS in 27 kohm of rppd. Both thresholds move together with the process, so
  this difference spreads by about 10 mV over process and temperature, and its copies into a
  rppd of 17 times Rf give a level that neither the process nor the sheet resistance moves.
  15 unit currents sunk from vref through the same resistor are the span replica.
- The iref pin is held at vbc by an NMOS pair whose output drives the unit gate through a 1:10
  PMOS mirror into a 20-unit diode, instead of a follower.
- The amplifier's bias vbamp has a diode of its own, fed from a cascoded PMOS copy.
- The PMOS copies that feed vref, the unit drain level, the switch source level and vbc are
  cascoded, and so are the NMOS sinks under the PMOS diodes (a 4/2 um NMOS unit at 6 uA moves
  its current about 10 % for each volt on its drain).

Result, from operating points and a 1 kHz AC analysis of the whole DAC at codes 0 and 255, with
iref from a cascoded PMOS mirror on the same vdd (a development deck, schematic, array as its
schematic, 2026-12-21). The "at 105 C" points are at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Point
     - vout/vdd, code 0 (dB)
     - code 255 (dB)
     - vout(255) (V)
     - Pin room (V)
     - Output window (mV)
     - Cell margin (mV)
     - Bias margin (mV)
   * - tt
     - -48.9
     - -44.8
     - 0.881
     - 0.763
     - 206
     - 38.7
     - 27.5
   * - ss_cold
     - -49.1
     - -42.1
     - 0.893
     - 0.537
     - 97.6
     - 48.2
     - -7.2
   * - ss_cold_low_res
     - -46.2
     - -41.7
     - 0.879
     - 0.566
     - 111
     - 32.7
     - -10.4
   * - ff_hot
     - -47.6
     - -45.1
     - 0.833
     - 1.002
     - 348
     - 24.0
     - -11.3
   * - ff, rppd high, at 105 C
     - -46.1
     - -42.5
     - 0.856
     - 0.726
     - 84.0
     - -41.2
     - -3.8
   * - ff, rppd low, at 105 C
     - -45.2
     - -42.4
     - 0.831
     - 0.756
     - 109
     - 25.3
     - -5.7
   * - ss, rppd high, at 105 C
     - -43.6
     - -40.3
     - 0.867
     - 0.628
     - 74.6
     - -26.9
     - -0.6
   * - ss, rppd low, at 105 C
     - -42.7
     - -40.3
     - 0.842
     - 0.660
     - 99.7
     - 20.8
     - 5.7

The landed design gave -21.6 and -21.1 dB at tt, -13.4 and -9.0 dB at ss_cold and -5.0 to
-5.5 dB at every point at 1.08 V and 105 C in the same deck, and 0.17 to 0.20 V of pin room at
the slow cold corners.

Analysis: supply rejection, pin room and output window are met at every point, but the bias
margin (met by the landed design) fails at seven points and the cell margin falls at the locked
corners, so this design was not taken. The failing devices are the new ones: the thin-oxide
cascode of the threshold-difference cell runs in triode at 1.08 V and -40 C, because that cell
stacks its resistor, the thin-oxide device, the cascode and a PMOS diode in 1.08 V; the
reference cascode has only one cascode Vgs of drain room with the pin at vbc; the unit-density
diodes at the unit gate and at vbamp sit within 50 mV of the model's saturation voltage on fast
devices at 105 C; and the switch source and unit drain levels were left as they were set for
the landed vref, which is 20 to 60 mV higher at 105 C.

The top of the span must be a level that the supply does not move, and the output window must
hold at 1.08 V, so that level must be known to within the window. A level built from one
threshold spreads by about 80 mV over process (4/2 um NMOS at 1 uA: 0.321 and 0.243 V at -40 C,
0.225 and 0.148 V at 105 C, slow and fast), and a level built from the current iref in rppd
spreads by 10 % with the sheet resistance. The threshold difference of the two oxides cancels
most of the process spread, which is why it was chosen. The next attempt keeps that reference
and moves the levels with it: the pin about 60 mV above vbc (a wider pair device on the vbc
side), the switch source and unit drain levels from the same top, and no unit-density diode
where a row judges its margin.

The bias generator of this attempt, as it was simulated:

.. code-block:: spice

   * SHIM bias generator
   .subckt shim_bias vdd vss iref vbn vbc vbamp vref vdrv
   
   * reference
   * 10 units under 12 cascodes, so the reference drain sits a little above the unit drains
   xrefc iref vbc sref vss sg13_lv_nmos w=2u l=1u m=12
   xref sref gate vss vss sg13_lv_nmos w=4u l=2u m=10
   * pin capacitor: 4.5 pF makes the pin the dominant pole of the reference loop
   xciref iref vss cap_cmim w=55u l=55u
   
   * reference loop
   * The pair holds the pin at vbc, a level referred to vss, and drives the unit gate through a
   * 1:10 mirror into a 20-unit diode. The pin keeps about 0.5 V below a 1.08 V supply and the
   * reference cascode one cascode Vgs of drain room.
   * pair: degenerated by 25 kohm each side to hold the loop's crossover near 1 MHz
   xea la iref ea vss sg13_lv_nmos w=8u l=2u
   xeb vdd vbc eb vss sg13_lv_nmos w=8u l=2u
   xrea ea et vss rppd w=0.5u l=48u
   xreb eb et vss rppd w=0.5u l=48u
   * tail: 30 kohm to vss, so the loop starts from a dead supply as soon as the pin rises
   xret et vss vss rppd w=0.5u l=58u
   * mirror: 2 uA in, 20 uA out
   xpla la la vdd vdd sg13_lv_pmos w=2u l=2u
   xplb gate la vdd vdd sg13_lv_pmos w=2u l=2u m=10
   * gate diode: 20 units, a low impedance at the unit gate
   xdg gate gate vss vss sg13_lv_nmos w=4u l=2u m=20
   * gate line to the array, 10 kohm, filtering the gate
   xrn gate vbn vss rppd w=0.5u l=20u
   
   * current mirror
   * 5 units into the PMOS diode, about 5 uA
   xmir ymir gate vss vss sg13_lv_nmos w=4u l=2u m=5
   xmirc pbias iref ymir vss sg13_lv_nmos w=2u l=1u m=6
   xpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
   
   * cascode gate of the PMOS copies, about one PMOS Vsg plus 0.2 V below vdd
   xcgn ycg vbn vss vss sg13_lv_nmos w=4u l=2u m=2
   xcgc vcp iref ycg vss sg13_lv_nmos w=2u l=1u m=3
   xcgp vcp vcp vdd vdd sg13_lv_pmos w=1u l=3u
   
   * amplifier bias
   * its own diode, so the kicks that a large update puts on vbamp stay off the unit gate
   xpa ya pbias vdd vdd sg13_lv_pmos w=8u l=2u
   xpac vbamp vcp ya vdd sg13_lv_pmos w=8u l=1u
   xda vbamp vbamp vss vss sg13_lv_nmos w=4u l=2u m=5
   xcba vbamp vss cap_cmim w=30u l=30u
   
   * ptat current
   * 40 units at the unit gate over 15.6 kohm run at an eighth of the unit density, so about
   * 5 uA flows and rises with temperature as the stack's Vdsat does
   xb pxd vbn px vss sg13_lv_nmos w=4u l=2u m=40
   xrp px vss vss rppd w=1u l=60u
   xbc pptat vbc pxd vss sg13_lv_nmos w=4u l=2u m=26
   xpb pptat pptat vdd vdd sg13_lv_pmos w=8u l=2u
   
   * threshold-difference current
   * A thick-oxide diode against a thin-oxide device: the difference of their gate-source voltages
   * in 54 kohm. Both thresholds move together with the process, so the current in rppd is set
   * by a difference that hardly moves, and copies into a matched rppd give a level that neither
   * the process nor the sheet resistance moves.
   xph yh pbias vdd vdd sg13_lv_pmos w=8u l=2u
   xphc hdv vcp yh vdd sg13_lv_pmos w=8u l=1u
   xhd hdv hdv vss vss sg13_hv_nmos w=10u l=1u m=4
   xdvn ydv hdv rdv vss sg13_lv_nmos w=4u l=2u m=10
   xdvc pdv hdv ydv vss sg13_lv_nmos w=40u l=1u m=20
   xrdv rdv vss vss rppd w=1u l=95.5u
   xpdv pdv pdv vdd vdd sg13_lv_pmos w=32u l=2u m=5
   
   * stack levels
   * Every level is a current from a cascoded PMOS copy into rppd, at least a thousand times the
   * resistance it feeds, so the supply hardly moves it.
   * unit drain level: 3 ptat copies and the cascode replica's current in 9 kohm
   xpu yu pptat vdd vdd sg13_lv_pmos w=8u l=2u m=3
   xpuc slev vcp yu vdd sg13_lv_pmos w=8u l=1u m=3
   xru slev vss vss rppd w=1u l=34.7u
   * switch source level: 10 ptat copies and the switch replica's 19 uA in 5.93 kohm
   xpl yl pptat vdd vdd sg13_lv_pmos w=8u l=2u m=10
   xplc clev vcp yl vdd sg13_lv_pmos w=8u l=1u m=10
   xrl clev vss vss rppd w=1u l=22.5u
   * 1 pF holds the level while the drivers draw on vdrv at a carry
   xcl clev vss cap_cmim w=26u l=26u
   
   * cascode and switch replicas
   * cascode replica: 5 cascode units on the unit drain level, 1.3 times the unit density
   xpc yc pbias vdd vdd sg13_lv_pmos w=8u l=2u
   xpcc vbc vcp yc vdd sg13_lv_pmos w=8u l=1u
   xcr vbc vbc slev vss sg13_lv_nmos w=2u l=1u m=5
   * on-switch replica: 18 switch units (0.5/1 um) on the switch source level, 19 uA, so vdrv
   * recovers within 200 ns after a carry
   xps vdrv pbias vdd vdd sg13_lv_pmos w=8u l=2u m=3
   xsr vdrv vdrv clev vss sg13_lv_nmos w=0.5u l=1u m=18
   
   * reference level
   * vref is the top of the span less a replica of the span. The top is twice the threshold
   * difference, referred to vss; the replica is 15 unit currents in 17 times Rf, so the sheet
   * resistance moves vref and not vout at code 255.
   xpv yv pdv vdd vdd sg13_lv_pmos w=32u l=2u m=20
   xpvc vref vcp yv vdd sg13_lv_pmos w=32u l=1u m=20
   xsv vref vbn vss vss sg13_lv_nmos w=4u l=2u m=15
   xrv vref vss vss rppd w=2u l=149u
   
   * bypass
   * vref: 5.4 pF beside the amplifier's input
   * vdrv: 15 pF holds the drivers' supply through a carry, when up to 31 unit switch gates charge at once
   xcvr vref vss cap_cmim w=60u l=60u
   xcvd vdrv vss cap_cmim w=100u l=100u
   .ends shim_bias
