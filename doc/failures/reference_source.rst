The DAC with a reference source on vdd
======================================

Three benches feed iref from a low-voltage cascoded PMOS mirror on the DAC's own vdd
(``bench/iref_source.inc``), as a chip's reference reaches the pin: ``psrr``, ``span`` and
``recovery``. Against the bias generator with the follower and the low-supply clamp, the supply
rejection, the pin room and the recovery rows failed, and the span under mismatch was close to
its limit. The figures of each failure come from
``signoff sim signoff/shim.toml BENCH --corner CORNER --samples 0 -j 1`` on 2026-12-20 at commit
63a7d31, on the schematic of every block except the current-cell array, which is its extraction.

Supply rejection
----------------

vout/vdd at 1 kHz is -21.8 dB at tt, -18.4 and -17.5 dB at ss_cold and ss_cold_low_res, -22.1 dB
at ff_hot and -5.0 dB at ff_hot_low_supply_high_res, against -40 dB. At 1.08 V and 105 C it is
-5.1 to -5.4 dB on slow and fast devices.

Cause: vref carries the supply into vout. In a hand run of the same deck, vref/vdd was -22.0 dB
at tt and -5.1 dB at ff_hot_low_supply_high_res, equal to vout/vdd, while the unit gate was at
-55.5 and -43.7 dB and the pin at -36.2 and -31.4 dB. The levels come from PMOS copies on vdd
into rppd, and where the low-supply clamp conducts (1.08 V and 105 C) it pulls vref with vdd.

Fix: every level is referred to vss or fed from a cascoded PMOS copy, and vout at code 255 is
held at a level referred to vss with vref that level less a replica of the span, so no clamp is
needed. The rejection is now -52.4 to -57.8 dB at the five corners and -50.0 to -54.6 dB at
1.08 V and 105 C (``signoff run signoff/shim.toml`` from ``.ci/run`` at commit e7233b6,
2026-12-21, array and steering row extracted).

Pin room
--------

The pin sits 168.8 mV below vdd at ss_cold_low_res and 196.5 mV at ss_cold, against 350 mV, and
302.5 and 338.4 mV at 1.08 V and 105 C on slow devices. The source then leaves saturation: its
output resistance falls to 1.1 and 3.0 Mohm, and it still delivers 9.97 uA.

Cause: the follower lifts the pin one gate-source voltage above the unit gate, and that voltage
is largest on cold slow devices.

Fix: a loop holds the pin at a level referred to vss and drives the unit gate. The pin keeps
420 mV or more below vdd at every corner and 527 mV or more at 1.08 V and 105 C, and the source
stays above 116 Mohm (same run).

Recovery after a full-scale update
----------------------------------

1 us after 0 to 254, vout is 0.80 LSB from its settled level at ff_hot and 0.23 LSB at
ff_hot_low_supply_high_res, and 1 us after 255 to 1 it is 0.11 LSB at tt, against 0.1 LSB. The
slow corners meet it (0.036 and 0.025 LSB). With the 1 fF coupling from a select onto the pin
removed, ff_hot reads 0.81 LSB, so the coupling adds little and the reference loop's ringing is
the cause: the update kicks the pin by 2 to 3 mV from inside the DAC.

Fix: the amplifier's bias line is a copy of its own, so kicks on it stay off the unit gate, and
the reference loop has 55.5 deg of phase margin or more. The recovery is now 0.012 to 0.023 LSB
at every corner (same run).

Span under mismatch
-------------------

The nominal span with the source is 254.6 mV at ss_cold_low_res (9.97 uA delivered). The three
samples of the sign-off command gave 256.4 to 257.1 mV, but those three lie close by chance: the
same deck run by hand with seeds 1 to 8 and 13 gave 253.6 to 261.4 mV, a mean of 256.6 mV and a
standard deviation of 2.2 mV, so the mean less three sigma is about 250 mV. The 40-sample row was
not run.

Fix: Rf with room for three sigma (1.17 kohm at tt, 2.5 % larger). A larger reference was not
needed. Over 40 samples the span lies between 255.7 and 269.9 mV, mean 263.2 mV and standard
deviation 3.2 mV, so the mean less three sigma is 253.6 mV (same run).
