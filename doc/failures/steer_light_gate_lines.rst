Binary gate lines lighter once drawn
====================================

With the steering row drawn and extracted, the switch overlap of the settling bench fell below
zero at ss_cold. On the 255 to 127 update the b0 pair reached -6.4 mV and the b1 pair -3.1 mV,
while every unary pair kept 30 mV or more. At tt the b0 pair fell from 30.3 to 13.7 mV. Runs:
``signoff sim signoff/shim.toml settling --corner CORNER --samples 0 -j 1`` on 2026-12-20 from
commit a50e214 with the row as drawn on branch steer, bias and amplifier as schematics, array
and row extracted, against the same bench on the schematic row with its estimated loads.

Cause: the schematic row carried an estimated 12 fF on every sp and sn line. The drawn lines of
a binary pair are short and carry about 5 fF, and a single 0.5/1 um switch adds little gate. The
held gate therefore overshoots further when the hold device's channel couples the partner's
rising edge into it (the mechanism of attempt 5 in the note on the driver breaking before it
makes): at ss_cold the b0 dump gate rose to 0.99 V on a vdrv of 0.83 V, the cell node followed it
up by 76 mV, and when that gate fell the output switch, already at vdrv, was 6 mV under threshold
until the 1 uA cell current brought the node down. The unary lines are loaded by 16 switch gates
and barely move. The 12 fF estimate had hidden the binary pairs' real load.

Fix, not made yet: give every binary sp and sn line the gate load of a 16-unit pair, with dummy
0.5/1 um fingers whose source and drain sit on vss, drawn in the free height above the binary
switches in the same columns. That adds devices to the steering row's schematic, so it must be
run at every corner before it lands. The row stays in ``signoff/pending`` until then.
