Bias levels that moved with the sheet resistance
================================================

Runs of the first cut at points that the locked corners did not visit showed three faults with
one cause. At ss, 1.08 V, -40 C with rppd at its low end the span was 229.7 mV against the
specification's 250 mV. At ss, 1.08 V, 105 C with rppd high the amplifier's first-stage cascodes
sat 51 and 63 mV inside triode and the loop gain fell to 62 dB. On fast devices at 1.08 V, 105 C
with rppd high the array cascode was 0.79 mV from triode while the summed stack window still read
72.7 mV.

Cause: the span is set by Rf alone, and rppd moves about 10% each way independently of the MOS
corner. The amplifier's cascode gate and the array's vbc were fixed currents in rppd, so they
rose and fell with the sheet resistance while the devices under them did not. vref came from a
diode, whose level spreads by about 64 mV between slow and fast devices at 105 C. The window
summed three margins, so one device could sit in triode while the others made up the sum.

Fix:

- Rf is 1.14 kohm, sized for the low end of rppd.
- A ptat current, made by 40 units at the unit gate over rppd, runs into rppd to set vref, the
  unit drain level and the switch source level. The ptat share of each level is a current
  that goes as 1/R into an R, so the sheet resistance cancels in it, and the levels rise with
  temperature as the weak-inversion Vdsat of the stack does. vref also takes a fixed 5 uA,
  whose share does not cancel, so vref still lies 42 mV lower with rppd low than with rppd
  high at ss_cold (509 and 551 mV).
- vbc is a cascode replica at the unit density standing on the unit drain level, and vdrv an
  on-switch replica standing on the switch source level.
- The amplifier's cascode gate is a cascode replica on a drop of about 4 kT/q across a device
  that shares its gate and runs in triode by design.
- At 1.08 V and 105 C a clamp compares vref, lifted by a ptat drop, with a level a fixed
  current below vdd, and lowers all three levels together when the output stage would run out
  of room. It is idle at 1.2 V and above and at -40 C.
- The margin rows judge every MOS of the bias and amplifier cells and each cell device on its
  own, and a device meant for triode is named in its cell with the reason.

The figures that the fix reached are in the README's results, from the run named there.

Attempt 3
---------

With the ptat levels the array cascode stood 27.2 mV out of triode on fast devices at 1.08 V,
105 C with rppd high, and the reference unit xref 44.8 mV (``signoff run signoff/shim.toml``
on 2026-12-20, schematic with the array extracted). At the same point the unit had 38.6 mV and
the on switch 34.8 mV, so the levels shared the stack's room unevenly. Two more bias devices sat
at the bar at 1.08 V and 105 C: the cascode replica xcr, a diode at the unit density, had 49.8
to 50.0 mV on fast devices, and the ptat unit xb 50.6 mV on slow devices with rppd low.

Changes, all in the bias; the array stays as drawn:

- The reference has 12 cascodes over its 10 units instead of 10. At five sixths of the unit
  density they hold the reference drain 14 to 25 mV above the unit drains, so xref keeps 50 mV
  where the units cannot. Its higher drain costs about 0.5% of span, 254.4 to 253.0 mV at
  ss_cold_low_res.
- The cascode replica has 5 units instead of 6 and runs 1.3 times denser than the array
  cascode, which gives the diode its own room and lifts vbc by about 10 mV. The unit drain
  level's resistor fell from 9.5 to 9 kohm to take the unit drains back down, about 0.5 mV
  below where they were.
- The switch source level's resistor grew from 6 to 6.1 kohm, which moves about 4 mV from the
  on switch to the cascode.
- The ptat generator has 52 cascodes instead of 40, which lifts xb's drain.

Figures in mV at 1.08 V and 105 C, schematic with the array extracted: unit / cascode / on
switch, then the smallest bias or amplifier MOS. After is from ``signoff sim
signoff/shim.toml linearity --samples 0`` at each point on 2026-12-20. Before is from the same
command at ff with rppd high and elsewhere from operating points of the same netlists in a
scratch deck, whose smallest figures match the run above.

================  ====================  ====================  ============  ===========
Point             Cell, before          Cell, after           Bias, before  Bias, after
================  ====================  ====================  ============  ===========
ff, rppd high     38.6 / 27.2 / 34.8    38.1 / 31.7 / 31.6    44.8          52.4
ff, rppd low      36.8 / 29.4 / 49.3    36.4 / 33.8 / 46.0    44.0          51.8
ss, rppd high     33.8 / 34.0 / 43.1    33.3 / 38.6 / 39.9    48.8          53.8
ss, rppd low      31.9 / 35.4 / 57.2    31.5 / 39.9 / 53.9    48.1          56.0
================  ====================  ====================  ============  ===========

The output window there went from 58.0, 100.6, 52.4 and 95.7 mV to 59.4, 101.7, 53.8 and 96.9 mV.
The smallest bias margin on slow devices with rppd high is now the output PMOS itself.
At the four locked corners (same command) the cell margin is 60.1 mV or more, the bias margin
62.5 mV or more and the output window 131.4 mV or more, and the span is 307.9 mV at ss_cold and
253.1 mV at ss_cold_low_res. DNL and INL stay below 0.012 LSB at every point. At the corners
where they bind, the loop, settling, start-up and supply benches moved by less than 0.1 degree,
4 ns, 0.1 us and 2 uA, and the function bench still finds no wrong step.

``bias_margin`` and ``bias_margin_hot_supply`` are met. ``cell_margin`` and
``cell_margin_hot_supply`` are not: 31.6 mV on fast devices with rppd high and 31.5 mV on slow
devices with rppd low, up from 27.2 and 29.4 mV.

Reach: at 1.08 V and 105 C the unit, the cascode and the on switch need Vdsat of 149, 150 and
163 mV at every process corner, and the output PMOS 139 mV (the model's Vdsat in the scratch
operating points). 50 mV on each of the four takes 611 mV up to vref and 189 mV above the top
of the span. With rppd high the span is 315 mV on slow devices and 318 mV on fast ones, so the
sum is 1.114 and 1.119 V, 34 and 39 mV more than the supply. The bias levels can only share
that deficit among the four devices, and this attempt shares it about evenly. With rppd low
the span is 259 to 261 mV and the sum leaves 18 to 22 mV to spare, but the row takes the worst
point. A lower unit current does little: at 0.8 uA per unit the three Vdsat fall by 11 mV
together on fast devices with rppd high (an operating point with an 8 uA reference, a scratch
deck not kept in the project). Meeting 50 mV with rppd high needs a span that does not grow with
the sheet resistance, or a stack that takes less room than three devices.
