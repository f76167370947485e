Headroom of the threshold-difference cell
=========================================

The threshold-difference cell sets a current by the difference between a thick-oxide diode's
and a thin-oxide device's gate-source voltages across rppd. In its first form the thin-oxide
device drained into a PMOS diode, and the supply rejection of vref was -30 dB, because the
device's drain followed vdd. A cascode with its gate on the thick-oxide diode fixed the
rejection, but at 1.08 V and -40 C the cascode ran in triode (margin -7 mV) and the thin-oxide
device had 29 mV: the resistor (0.34 V), two devices and the PMOS diode (0.54 V) do not fit under
1.08 V.

Fix: the cell is folded. A fixed current from a cascoded PMOS copy feeds the thin-oxide device's
drain, and a thick-oxide diode takes the rest, so the drain sits at a level referred to vss and
the supply does not reach it. Copies of the fixed current less copies of the fold diode's
current give the threshold-difference current wherever it is needed. The fold diode's current
and the fixed current move together with the supply, so their difference does not.
