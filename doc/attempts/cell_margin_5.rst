Cell margin, attempt 5: the top of the span referred to vss
===========================================================

Design: the low-supply clamp, which found the room at 1.08 V and 105 C by pulling vref with vdd,
cannot stay once vout must reject the supply by 40 dB. vout at code 255 is now a level referred
to vss, twice a threshold difference of the two oxides scaled by rppd, set so that the output
window keeps 50 mV at 1.08 V on slow devices at 105 C, and vref is that level less a replica of
the span. The switch source level and the unit drain level were set again for this vref (the
switch source level now partly from the threshold-difference current, so it no longer rises
with temperature as fast as before).

Result (``signoff run signoff/shim.toml`` from ``.ci/run`` in a fresh clone of commit e7233b6 on
2026-12-21, schematic of the bias generator and the amplifier with the array and the steering
row extracted): cell margin 57.0, 64.4 and 50.9 mV at tt, ss_cold and ss_cold_low_res, 16.7 mV at
ff_hot and -29.7 mV (on switch) at ff_hot_low_supply_high_res; at 1.08 V and 105 C -10.4 mV (on
switch) on slow devices with rppd high, 23.6 mV with rppd low and 16.9 mV on fast devices with
rppd low. The bias margin is 51.9 mV or more everywhere, the output window 63.7 mV or more, and
DNL 0.0067 LSB or less at every one of these points.

Analysis: with vout at code 255 referred to vss, vref at 105 C is the same at 1.32 V as at
1.08 V, so ff_hot, which had room from its 1.32 V supply, now gets the stack of the low supply.
At 1.08 V and 105 C with rppd high the three cell devices and the output device need about
40 mV more than the supply with 50 mV each, and the threshold-difference level is about 25 mV
lower on fast than on slow devices, which the window of the slow devices sets. No linearity
figure suffers at these points. The supply rejection that this buys is met at every corner
(-50 dB or better).
