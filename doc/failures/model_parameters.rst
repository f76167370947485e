Model parameters
================

The first parameter set of the real-number model read each array cell's current with its drain
held at vref, and took the static error of the loop from its low-frequency gain. At tt the model
then lay 0.93 LSB off the transistors on the 112 to 143 ramp (model bench, schematic with the
array extracted), against the specification's 0.25 LSB.

Cause: in the DAC a cell's cascode drain sits at the switch's source, one switch Vgs below vdrv,
not at vref. The cascode's finite output resistance made every cell 0.64 % stronger at vref, and
over 112 codes that is 0.7 LSB. The loop gain from the AC bench (82 dB at 100 Hz) also
overstated the static gain: over the full-scale current vg moves 0.21 mV while vout moves
285 mV, which is a gain of about 62 dB, because the amplifier's output current changes with the
dump current.

Fix: the cell currents are measured through each select's own driver and switch, wired to its
cell as in the core, into vg held at vref. Rf is replaced by the transresistance rf fitted to
vout over the cell current in a run of the bias and amplifier, with the selected current drawn
from vg and the rest dumped into vout, so the loop's static error is inside rf and vos. The
model then agrees within 0.006 LSB at tt (model bench, same run).
