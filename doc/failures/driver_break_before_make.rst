Driver breaking before it makes
===============================

The split-threshold driver of the first cut (see the note on the driver crossing) held both
switches on in a DC sweep, but not in transit. In the settling bench at ss_cold both gates of the
t8 switch pair crossed at about 0.42 V on the 127 to 128 carry, 0.25 V below their on level,
and the cell node fell from 425 to 207 mV. vout moved 0.7 LSB the wrong way about 20 ns after
the step, and vdrv sagged 190 to 215 mV on the 0 to 255 step.

Cause: the dump switch's pull-down had the full supply on its gate, while the output switch's
pull-up had only vdrv of drive, so falling gate edges led. The dump path also had one more
inverter than the output path, so both gates fell together.

Fix: each gate is a NAND gate on vdrv, cross-coupled with its partner. A gate can only fall
through a device driven by its partner, and a hold device four times the pull-up's width keeps
it at vdrv until the partner has nearly risen. The vdrv bypass grew from 2.4 pF to 15 pF.

Attempts on the way, at ss_cold (switch overlap in mV, carry excursion in LSB, settling bench,
schematic; runs marked * used a 240 pF scratch bypass to separate the driver from vdrv):

1. Cross-coupled gates with slow pull-downs: -19.7 / 0.82 (2.4 pF) and -15.3 / 0.74 (*). A slow
   fall leaves a current deficit and then a surplus in vg, which takes vout below its start.
2. The dump gate straight from the input with a slowed inverter: -32.4 / 0.71.
3. Pull-down strength alone (*): -42.3 / 0.26 with a fast pull-down, -10.8 / 0.75 with a slow one.
4. Wide hold devices (*): 2u/8u/0.3u pull-up/hold/pull-down gave +9.3 / 0.94, 4u/16u/1u gave
   -3.5 / 0.44. With the real 2.4 pF bypass 4u/16u/1u sagged vdrv 75 mV at the carry and gave
   2.0 LSB, so the bypass grew to 15 pF and the driver was halved to 2u/8u/0.5u.

Still unmet: with the drawn array and the ptat-level bias (``signoff run signoff/shim.toml`` on
2026-12-20, schematic with the array extracted) the switch overlap is -35.0 mV at ss_cold, -24.5
mV at tt and -0.1 mV at ff_hot_low_supply_high_res, always on a small binary pair, whose light
gate load lets fast edges push the cell node above its resting level. The on switch has only
about 60 mV of static overdrive on vdrv, which bounds the margin. With the schematic array and
the first cut's bias the same driver gave -2.5 to -7 mV, so the drawn drain capacitance and the
new vdrv level both cost overlap. The carry excursion is 0.59 LSB at ss_cold_low_res, and 0.67 LSB
there with the binary selects 0.3 ns early. These rows stay in ``signoff/pending``.
