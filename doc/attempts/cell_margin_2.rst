Cell margin, attempt 2: levels from a ptat current in rppd
==========================================================

Design: a ptat current into rppd sets vref, the unit drain level and the switch source level,
so the sheet resistance cancels in their ptat share. vbc is a cascode replica on the unit drain
level and vdrv an on-switch replica on the switch source level. Every cell device is judged on
its own.

Result: cell margin 27.2 mV (array cascode) on fast devices at 1.08 V and 105 C with rppd high,
29.4 mV on fast devices at 1.08 V and 105 C with rppd low, 31.9 and 33.8 mV (unit) on slow
devices there; 61.7 mV or more at the four locked corners (``signoff run signoff/shim.toml`` on
2026-12-20, schematic with the array extracted).

Record: the note on the bias levels that moved with the sheet resistance, part "Fix", and the
README's results of that run.
