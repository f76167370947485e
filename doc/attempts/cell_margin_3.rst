Cell margin, attempt 3: the stack's deficit shared evenly
=========================================================

Design: 12 reference cascodes, a cascode replica of 5 units, the unit drain level's resistor at
9 kohm, the switch source level's resistor at 6.1 kohm and 52 ptat cascodes, so the levels share
the stack's room about evenly among unit, cascode and on switch.

Result: cell margin 31.6 mV (on switch and array cascode) on fast devices at 1.08 V and 105 C
with rppd high, 33.8 mV (array cascode) with rppd low, 33.3 and 31.5 mV (unit) on slow devices
there; 60.1 mV or more at the four locked corners (``signoff sim signoff/shim.toml linearity
--samples 0`` at each point on 2026-12-20, schematic with the array extracted). The bias margin
is met there by the same change.

Analysis: at 1.08 V and 105 C the unit, cascode and on switch need Vdsat of 149, 150 and 163 mV,
and the output PMOS 139 mV. With 50 mV on each, the stack and the output take 611 mV up to vref
and 189 mV above the top of the span. With rppd high the span is 315 to 318 mV, so the sum is
1.114 to 1.119 V, 34 to 39 mV more than the supply. Bias levels can only share this deficit.
Meeting the row needs a span that does not grow with the sheet resistance, or a stack that
needs less room.

Record: the note on the bias levels that moved with the sheet resistance, part "Attempt 3".
