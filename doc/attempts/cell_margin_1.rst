Cell margin, attempt 1: the first cut's bias
============================================

Design: vref from a near-zero-TC diode, the array's cascode gate vbc and the amplifier's cascode
gate from fixed currents in rppd, and a window row that summed the unit, cascode and switch
margins.

Result: on fast devices at 1.08 V and 105 C with rppd high the array cascode stood 0.79 mV from
triode, while the summed window still read 72.7 mV (runs of the first cut at that point, schematic,
the array not yet drawn). vbc rose and fell with the sheet resistance while the devices
under it did not.

Record: the note on the bias levels that moved with the sheet resistance, first part.
