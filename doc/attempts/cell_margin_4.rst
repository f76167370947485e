Cell margin, attempt 4: room handed back to the narrower switch
===============================================================

Design: the cell switches became 0.5 um wide to give the switch pairs the overdrive that their
crossing needs (see the note on the driver breaking before it makes), which takes more of the
stack's room. The switch source level's resistor fell from 6.1 to 5.93 kohm, so the cell node
sits about 10 mV lower and the on switch takes that room back from the array cascode.

Result: cell margin 18.2 mV (on switch) on fast devices at 1.08 V and 105 C with rppd high, 8.5
mV before the level moved; at 1.08 V and 105 C 25.3 mV (array cascode) on fast devices with
rppd low and 27.1 and 28.6 mV (array cascode) on slow devices with rppd high and low
(``signoff sim signoff/shim.toml linearity --samples 0`` at each point on 2026-12-20, schematic
with the array extracted). The bias margin stays met (51.8 mV or more there).

Analysis: the deficit of attempt 3 grows by the switch's extra Vdsat, so the smallest of the
three cell margins can only fall. The narrower switch is kept, because it meets the switch
overlap and the carry excursion at every corner, which bear on the direction of every step,
while a cell device a few tens of mV from triode at the supply's low end and 105 C costs no
linearity figure (DNL 0.0085 LSB or less at these points, same runs).
