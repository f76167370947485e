Binary gate lines lighter once drawn
====================================

With the steering row drawn and extracted, the switch overlap of the settling bench fell below
zero at ss_cold. On the 0 to 255 update the b0 pair reached -6.4 mV and the b1 pair -3.1 mV,
while every unary pair kept 30 mV or more. At tt the b0 pair fell from 30.3 to 13.7 mV. Runs:
``signoff sim signoff/shim.toml settling --corner CORNER --samples 0 -j 1`` on 2026-12-20 from
commit a50e214 with the row as drawn on branch steer, bias and amplifier as schematics, array
and row extracted, against the same bench on the schematic row with its estimated loads.

Cause
-----

The schematic row carried an estimated 12 fF on every sp and sn line. The drawn lines of a
binary pair are short and carry 5.3 to 8.8 fF, and one to eight 0.5/1 um switch gates, against
12 fF and sixteen gates on a unary line. The held gate therefore overshoots further when the
hold device's channel couples the partner's rising edge into it (the mechanism of attempt 5 in
the note on the driver breaking before it makes). At ss_cold the b0 gates rose to 1.05 V on a
vdrv of 0.83 V, the cell node followed them up to 431 mV, and when the held gate fell the
output switch, already at vdrv, was 6 mV under threshold until the 1 uA cell current brought
the node down. The unary lines are loaded by sixteen switch gates and reach only 0.91 V. The
12 fF estimate had hidden the binary pairs' real load.

Fix
---

Every binary sp and sn line now carries sixteen 0.5/1 um gates, the same as a unary line. The
switch's own fingers are topped up with dummy fingers (15, 14, 12 and 8 on b0 to b3) whose
source, drain and bulk are on vss (``shim_gate_load`` in the steering row's schematic). In the
layout they are drawn above the binary switches in the same columns, and the switch's gate strap
runs on up to them. The pair's source join therefore crosses in Metal3 instead of Metal1. The
drawn binary lines now carry 12.0 to 13.1 fF of wiring, against 11.8 and 12.7 fF on a unary
line, and the row keeps its size (98.95 um by 53.33 um).

At ss_cold the b0 gates now reach 0.87 V and the cell node 379 mV, and the b0 pair keeps 43.8
mV of overlap. At every corner and skew the smallest overlap is now on a unary pair.

The cost is in the carry. On the 127 to 128 update the four binary dump gates rise with t8's
output gate, and each now draws a unary line's charge from vdrv. The vdrv sag at the carry
grew from 7.9 to 17.1 mV at ss_cold, the carry excursion from 0.040 to 0.108 LSB (0.124 to
0.178 LSB with skew), and the settling time from 46 to 67 ns. Every one stays well inside its
row.

Figures after the fix, from the whole DAC with the array and the row extracted and the bias and
amplifier as schematics: ``signoff sim signoff/shim.toml settling --corner CORNER --samples 0 -j 1``
on 2026-12-20 from commit b9b5011. The skew columns give the worse of the binary selects 0.3 ns
early and 0.3 ns late.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch overlap (mV)
     - With skew (mV)
     - Carry excursion (LSB)
     - With skew (LSB)
     - Settling (ns)
     - With skew (ns)
   * - tt
     - 29.4
     - 27.2
     - 0.016
     - 0.108
     - 70.4
     - 71.8
   * - ss_cold
     - 25.6
     - 26.3
     - 0.108
     - 0.178
     - 67.1
     - 68.7
   * - ss_cold_low_res
     - 30.8
     - 29.8
     - 0.185
     - 0.265
     - 62.3
     - 64.1
   * - ff_hot
     - 36.9
     - 35.5
     - 0.028
     - 0.128
     - 99.6
     - 100.2
   * - ff_hot_low_supply_high_res
     - 49.4
     - 48.2
     - 0.010
     - 0.015
     - 69.9
     - 72.3

The limits are at least 0 mV, at most 0.5 LSB and at most 500 ns. In the same way the
linearity bench at ss_cold gave a DNL of 0.0020 LSB, an INL of 0.0024 LSB and a cell margin of
76.0 mV, and the function bench at tt gave no wrong step in 21 updates. The row's own sign-off
(``signoff run signoff/shim_steer.toml``, same commit) passed with no DRC violation and 236
devices and 43 ports matched in LVS.
