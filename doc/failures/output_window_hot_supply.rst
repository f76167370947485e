Output window at 1.08 V and 105 C
=================================

The specification allows 1.08 V at 105 C, which none of its corners combines. At that point on
slow devices the output PMOS is only 15.8 mV out of triode at code 255, against the 50 mV window
of the design (``make hot-supply``, schematic). DNL and INL there are still 0.001 and 0.013 LSB,
so the loop holds its gain, but the margin is gone.

Cause: at code 255 vout sits at vref plus a 288 mV span (Rf at its worst-case corner and 105 C),
and the output PMOS needs about 0.17 V at 105 C whatever its width. vref comes from an NMOS diode
and is 605 mV there on slow devices and 541 mV on fast ones. On fast devices the array needs vref
at least 50 mV above its saturation voltages, which sum to about 0.47 V, and the same run gives
76 mV there. The two windows leave about 55 mV for vref, less than its 64 mV spread between slow
and fast devices.

Attempts:

1. vref diode 2.6/4 um at 10 uA and switch-source diode 10/4 um at 15 uA (the design as it
   stands in the first cut): 15.8 mV at ss, array window 76 mV at ff.
2. A wider vref diode (3.6 um), a wider switch-source diode (14 um) and a 48 um cascode
   resistor, in an operating-point run of the bias and array with an ideal amplifier (a
   scratch deck not kept in the project): vref fell by 55 to 70 mV, and the array window
   at ff, 1.08 V and 105 C fell to 9 mV. It was not kept.

3. Bias levels from a ptat current in rppd, so vref follows the stack's weak-inversion Vdsat
   and not a diode, a low-supply clamp that lowers vref and the cell levels together when
   vdd is low and the die hot, and an output PMOS six times wider (2400/0.5 um) for a lower
   Vdsat (see the note on bias levels that moved with the sheet resistance). Rf grew to 1.14
   kohm for the span at the low end of rppd at the same time. ``signoff run
   signoff/shim.toml`` on 2026-12-20, schematic with the array extracted: 52.4 mV at ss,
   1.08 V, 105 C with rppd high, 95.7 mV with rppd low and 100.6 mV on fast devices with rppd
   low. The new corner of fast devices at 1.08 V, 105 C with rppd high gives 58.0 mV.

The row ``output_window_hot_supply`` is met with the third attempt. It leaves 2.4 mV of room, and
the array's own margins at the same points are not met (27 to 34 mV against 50 mV), so the two
windows still share too little headroom at 1.08 V and 105 C. Those rows stay in
``signoff/pending``.
