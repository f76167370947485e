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
through a device driven by its partner, and a hold device four times the pull-up's width (twice
since attempt 5) keeps it at vdrv until the partner has nearly risen. The vdrv bypass grew from
2.4 pF to 15 pF.

Attempts on the way, at ss_cold (switch overlap in mV, carry excursion in LSB, settling bench,
schematic; runs marked * used a 240 pF scratch bypass to separate the driver from vdrv):

1. Cross-coupled gates with slow pull-downs: -19.7 / 0.82 (2.4 pF) and -15.3 / 0.74 (*). A slow
   fall leaves a current deficit and then a surplus in vg, which takes vout below its start.
2. The dump gate straight from the input with a slowed inverter: -32.4 / 0.71.
3. Pull-down strength alone (*): -42.3 / 0.26 with a fast pull-down, -10.8 / 0.75 with a slow one.
4. Wide hold devices (*): 2u/8u/0.3u pull-up/hold/pull-down gave +9.3 / 0.94, 4u/16u/1u gave
   -3.5 / 0.44. With the real 2.4 pF bypass 4u/16u/1u sagged vdrv 75 mV at the carry and gave
   2.0 LSB, so the bypass grew to 15 pF and the driver was halved to 2u/8u/0.5u.

Still unmet after attempt 4: with the drawn array and the ptat-level bias (``signoff run
signoff/shim.toml`` on 2026-12-20, schematic with the array extracted) the switch overlap is
-35.0 mV at ss_cold, -24.5 mV at tt and -0.1 mV at ff_hot_low_supply_high_res, always on a small
binary pair, whose light gate load lets fast edges push the cell node above its resting level.
The on switch has only about 60 mV of static overdrive on vdrv, which bounds the margin. With
the schematic array and the first cut's bias the same driver gave -2.5 to -7 mV, so the drawn
drain capacitance and the new vdrv level both cost overlap. The carry excursion is 0.59 LSB at
ss_cold_low_res, and 0.67 LSB there with the binary selects 0.3 ns early. These rows stayed in
``signoff/pending``.

5. Narrow switches and a narrower hold. In the settling bench at ss_cold the b0 pair failed on
   the 0 to 255 update. Once its output gate had risen, the dump gate rose up to 100 mV above
   its resting level: the hold device's gate is the partner, so its channel couples the
   partner's rising edge into the held gate, and the gate floats once the partner passes the
   hold's threshold. The cell node followed the dump gate up by about 70 mV, and when that gate
   fell the output switch, at vdrv, was 35 mV under threshold until the node came down. With a
   16-unit load the same charge moves the gate little. vdrv also sagged about 40 mV by the
   crossing, against a static overdrive of 58 mV.

   The switch went from 1/1 um to 0.5/1 um per unit, and the on-switch replica of the bias with
   it, so the cell node stays on the switch source level and vdrv rises to give the on switch
   twice the current density: 98 mV of static overdrive at ss_cold instead of 58 mV. vdrv is 837
   mV there, 243 mV below the 1.08 V supply. The smaller gates also cut the vdrv sag on the 0 to
   255 update from 68 to 48 mV. The hold devices were halved to 4 um, twice the pull-up, which
   on its own raised the overlap at ss_cold from -35.0 to -24.6 mV with the 1 um switch. A DC
   sweep of one driver on each corner's vdrv (a scratch deck) still keeps one gate at vdrv at
   every input level.

   Figures before and after, schematic with the array extracted. Before is the sign-off run
   above; after is ``signoff sim signoff/shim.toml BENCH --corner CORNER --samples 0`` for the
   settling and linearity benches on 2026-12-20. Skew rows give the worse of the two skews.

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - ss_cold
        - ss_cold_low_res
        - ff_hot
        - ff_hot_low_supply_high_res
      * - Switch overlap (mV)
        - -24.5 / 30.5
        - -35.0 / 19.8
        - -29.4 / 19.5
        - -11.9 / 49.5
        - -0.1 / 57.6
      * - Switch overlap with skew (mV)
        - -19.5 / 38.3
        - -36.3 / 26.9
        - -33.1 / 25.8
        - -8.8 / 46.6
        - 3.0 / 56.2
      * - Carry excursion (LSB)
        - 0.08 / 0.006
        - 0.44 / 0.023
        - 0.59 / 0.042
        - 0.01 / 0.007
        - 0.05 / 0.003
      * - Carry excursion with skew (LSB)
        - 0.17 / 0.072
        - 0.50 / 0.144
        - 0.67 / 0.145
        - 0.07 / 0.023
        - 0.12 / 0.042
      * - Settling (ns)
        - 59.7 / 49.4
        - 62.5 / 50.3
        - 60.6 / 47.7
        - 84.5 / 73.5
        - 60.0 / 52.2
      * - Cell margin (mV)
        - 76.5 / 68.7
        - 79.7 / 74.0
        - 62.5 / 62.5
        - 61.7 / 61.9
        - 27.2 / 11.6
      * - Cell margin at 1.08 V, 105 C (mV)
        -
        - 33.8 / 22.1
        - 31.9 / 31.8
        - 29.4 / 26.4
        -

   The worst crossed point of the switch overlap (ss, -40 C, 1.32 V, passives wcs) went from
   -39.2 to 17.1 mV, as ss_cold with the supply at 1.32 V. The function bench gave no wrong step
   at tt and ss_cold, the loop's phase margin is 78.4 and 81.3 deg there, power-up takes 5.2 and
   5.5 us, and the supply current at tt is 0.526 mA. The linearity rows held: DNL and INL stay
   under 0.012 LSB, the span is 309.4 mV at ss_cold and 254.4 mV at ss_cold_low_res, and the
   output window is 58.0 mV at ff_hot_low_supply_high_res and 129.7 mV at ss_cold.

   The cost is in the switch margin: a denser switch needs more Vds. The cell margin fell by 6
   to 8 mV at tt and ss_cold and by 16 mV at ff_hot_low_supply_high_res, where the switch now
   binds at 11.6 mV, and at 1.08 V and 105 C to 22.1 mV on ss and 26.4 mV on ff. At
   ss_cold_low_res and ff_hot the unit and the cascode still bind, and the cell margin stays at
   62 mV. That row was already missed there and is the subject of the note on the bias levels;
   lowering the switch source level gives the switch its Vds back without touching the driver. A
   switch 0.6 um wide kept more of the margin but gave only 6.2 mV of overlap at ss_cold, and
   one 0.75 um wide -6.2 mV (scratch runs of the same deck).

   The four driver rows are now met at all five corners, with at least 19.5 mV of overlap and at
   most 0.15 LSB of carry excursion, the skews included.
