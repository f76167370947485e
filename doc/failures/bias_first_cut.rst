First cut of the bias generator referred to vss
===============================================

Design: the low-supply clamp and the follower were taken out of the bias generator, and every
level was fed from a source that the supply does not move.

- vref is the top of the span less a replica of the span. The top comes from a current set by
  the difference between the gate-source voltages of a thick-oxide NMOS diode (sg13_hv_nmos)
  and a thin-oxide NMOS in 27 kohm of rppd. At corners that move both oxide families alike the
  two thresholds move together, so this difference spreads by about 10 mV over process and
  temperature, and its copies into a rppd of 17 times Rf give a level that the sheet resistance
  does not move.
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

Its PMOS copies and one cascode were single fingers of 32 to 40 um, which the kit's model does
not handle (see the note on wide single-finger devices), so these figures are only indicative.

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
most of the process spread, which is why it was chosen. The design that was taken keeps that reference and fixes each of these in turn (see the notes on
the threshold-difference cell, the second loops through the reference loop and the stuck
state).

