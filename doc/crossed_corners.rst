Crossed corners
===============

The locked corners of SHIM pair the supply and temperature ends in two ways only: slow devices
at 1.08 V and -40 C, and fast devices at 1.32 V and 105 C. The specification allows any supply
from 1.08 to 1.32 V at any temperature from -40 to 105 C, with each of the kit's passives (rppd,
MIM capacitors, HBT) at either end of its spread. This guide gives the short bench of each block
at the crossings of those ranges, so that you can see where each block stands away from the
locked corners.

Corners
-------

The crossed corners are every combination of slow or fast devices, 1.08 or 1.32 V, -40 or 105 C,
and the passives all at bcs or all at wcs, which makes 16 corners. Their names give the four
choices in turn, for example ``ss_hot_low_supply_bcs`` is slow devices at 105 C and 1.08 V with
rppd, capacitors and HBT at bcs. Eight more corners take the kit's skewed device corners, sf
(slow NMOS, fast PMOS) and fs, at the same supply and temperature ends with typical passives,
for example ``fs_hot_low_supply``.

Three crossed corners are the same points as corners that already exist, and were run again as
a check on the side configuration:

.. list-table::
   :header-rows: 1

   * - Crossed corner
     - Existing corner
   * - ``ss_cold_low_supply_wcs``
     - ``ss_cold``
   * - ``ff_hot_high_supply_bcs``
     - ``ff_hot``
   * - ``ff_hot_low_supply_wcs``
     - ``ff_hot_low_supply_high_res``

Their figures agree with the sign-off run of the same commit at those corners to the printed
digits (for example a cell margin of -29.7 mV and a switch overlap of 53.3 mV at
``ff_hot_low_supply_wcs``).

Running the benches
-------------------

``make crossed`` runs, at every crossed corner, the start-up and supply benches for the bias, the
reference loop bench and the supply rejection bench (which also gives the iref pin's room), the
loop bench for the amplifier, the settling bench for the drivers and switches, and the array
bench for the current cells. It runs the linearity bench, which also prints the device margins,
only at the crossings where a margin is likely to bind. Each run is one
``signoff sim bench/crossed.toml BENCH --corner NAME --samples 0`` (or ``bench/crossed_array.toml``
for the array) with one ngspice thread and the fixed seed, ``CROSSED_JOBS`` runs at a time (3 unless you set
it), into ``build/crossed/``, each log named ``CORNER.BENCH.log``. The target then prints every figure and every missed row as a table in
``build/crossed/table.md``, and fails if any run printed no figures.

The side configurations include the locked limits, so every locked row of a bench is judged at
every crossed corner, including rows that the specification holds at fewer corners (span and
supply current). The design's margin, switch overlap, carry, supply rejection, pin room and
reference loop rows are copied into
``bench/crossed.toml`` so that they are judged there too. These runs are not part of
``make signoff`` and do not gate it.

Results
-------

All figures below come from ``make crossed CROSSED_JOBS=8`` on 2026-12-21 at commit e7233b6, on
the schematic of the bias generator and the amplifier with the current-cell array and the
steering row simulated as their merged extractions, as the sign-off simulates them. Devices are
nominal (no mismatch). All 178 runs completed and converged, in 638 s.

Short benches
~~~~~~~~~~~~~

Power-up is to within 0.5 LSB of the held code, the worst of codes 0, 170 and 255. The phase
margin is the worst of codes 0, 128 and 255 into 10 pF. Settling is the 127 to 128 update to
0.5 LSB through the logic; every crossing gave 0 wrong steps. The supply rejection is vout/vdd
at 1 kHz, the worse of codes 0 and 255, with iref from a cascoded PMOS source on the same vdd,
and the pin room the iref pin's distance below vdd in the same run. The unary error is the
array bench's largest unary cell error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (us)
     - Supply (mA)
     - Phase margin (deg)
     - Settling (ns)
     - Switch overlap (mV)
     - Carry excursion (LSB)
     - Supply rejection (dB)
     - Pin room (mV)
     - Reference loop (deg)
     - Unary error (LSB)
     - Rows missed
   * - ss_cold_low_supply_bcs
     - 5.05
     - 0.640
     - 76.2
     - 40.7
     - 25.8
     - 0.053
     - -54.4
     - 422
     - 78.8
     - 4.2e-11
     - none
   * - ss_cold_low_supply_wcs
     - 5.44
     - 0.619
     - 80.6
     - 48.9
     - 26.3
     - 0.123
     - -57.8
     - 420
     - 69.6
     - 4.9e-11
     - none
   * - ss_cold_high_supply_bcs
     - 5.16
     - 0.643
     - 76.5
     - 41.3
     - 23.2
     - 0.028
     - -52.6
     - 669
     - 78.3
     - 4.2e-11
     - none
   * - ss_cold_high_supply_wcs
     - 5.17
     - 0.622
     - 80.8
     - 48.8
     - 22.9
     - 0.079
     - -54.5
     - 667
     - 69.1
     - 4.9e-11
     - none
   * - ss_hot_low_supply_bcs
     - 5.24
     - 0.628
     - 74.8
     - 54.8
     - 44.4
     - 0.011
     - -50.0
     - 529
     - 60.5
     - 4.1e-11
     - none
   * - ss_hot_low_supply_wcs
     - 5.24
     - 0.609
     - 78.8
     - 60.9
     - 49.6
     - 0.008
     - -54.6
     - 527
     - 62.0
     - 6.1e-11
     - none
   * - ss_hot_high_supply_bcs
     - 5.22
     - 0.630
     - 75.0
     - 54.7
     - 45.4
     - 0.020
     - -50.9
     - 775
     - 60.5
     - 4.1e-11
     - none
   * - ss_hot_high_supply_wcs
     - 5.23
     - 0.611
     - 78.8
     - 60.6
     - 47.7
     - 0.014
     - -51.7
     - 774
     - 62.0
     - 6.1e-11
     - none
   * - ff_cold_low_supply_bcs
     - 5.15
     - 0.631
     - 75.7
     - 39.7
     - 28.1
     - 0.019
     - -53.6
     - 514
     - 68.6
     - 1.2e-11
     - none
   * - ff_cold_low_supply_wcs
     - 5.16
     - 0.612
     - 80.2
     - 47.1
     - 27.9
     - 0.014
     - -59.0
     - 511
     - 63.3
     - 4.1e-11
     - none
   * - ff_cold_high_supply_bcs
     - 5.14
     - 0.633
     - 75.9
     - 40.0
     - 28.0
     - 0.030
     - -53.8
     - 760
     - 68.2
     - 1.2e-11
     - none
   * - ff_cold_high_supply_wcs
     - 5.15
     - 0.615
     - 80.4
     - 47.6
     - 24.4
     - 0.023
     - -54.9
     - 756
     - 62.9
     - 4.1e-11
     - none
   * - ff_hot_low_supply_bcs
     - 5.19
     - 0.617
     - 74.4
     - 52.3
     - 47.4
     - 0.012
     - -51.0
     - 638
     - 55.5
     - 3.3e-11
     - none
   * - ff_hot_low_supply_wcs
     - 5.21
     - 0.600
     - 78.2
     - 57.8
     - 53.3
     - 0.009
     - -53.0
     - 635
     - 57.4
     - 3.9e-11
     - none
   * - ff_hot_high_supply_bcs
     - 5.18
     - 0.619
     - 74.5
     - 52.6
     - 48.3
     - 0.021
     - -52.4
     - 883
     - 55.5
     - 3.3e-11
     - none
   * - ff_hot_high_supply_wcs
     - 5.20
     - 0.602
     - 78.2
     - 57.8
     - 50.0
     - 0.016
     - -53.1
     - 879
     - 57.4
     - 3.9e-11
     - none
   * - sf_cold_low_supply
     - 5.15
     - 0.628
     - 78.4
     - 45.3
     - 25.8
     - 0.043
     - -60.2
     - 446
     - 68.9
     - 4.1e-11
     - none
   * - sf_cold_high_supply
     - 5.16
     - 0.631
     - 78.6
     - 45.6
     - 25.4
     - 0.019
     - -54.3
     - 692
     - 68.5
     - 4.1e-11
     - none
   * - sf_hot_low_supply
     - 5.22
     - 0.616
     - 76.9
     - 57.7
     - 47.4
     - 0.007
     - -52.1
     - 557
     - 59.6
     - 1.5e-12
     - none
   * - sf_hot_high_supply
     - 5.21
     - 0.618
     - 77.0
     - 57.8
     - 46.0
     - 0.014
     - -52.2
     - 802
     - 59.6
     - 1.5e-12
     - none
   * - fs_cold_low_supply
     - 5.15
     - 0.622
     - 78.4
     - 42.9
     - 28.8
     - 0.021
     - -56.1
     - 488
     - 67.6
     - 1.3e-11
     - none
   * - fs_cold_high_supply
     - 5.15
     - 0.625
     - 78.6
     - 43.1
     - 22.8
     - 0.030
     - -53.7
     - 734
     - 67.3
     - 1.3e-11
     - none
   * - fs_hot_low_supply
     - 5.22
     - 0.610
     - 76.7
     - 54.4
     - 46.9
     - 0.014
     - -51.4
     - 607
     - 58.0
     - 4.5e-11
     - none
   * - fs_hot_high_supply
     - 5.20
     - 0.612
     - 76.8
     - 54.5
     - 47.1
     - 0.023
     - -52.0
     - 852
     - 58.0
     - 4.5e-11
     - none

Linearity and margins
~~~~~~~~~~~~~~~~~~~~~

DNL and INL are magnitudes over every code, end-point. The cell margin is the smallest
Vds - Vdsat of a unary cell's unit, cascode and conducting switch (the device is named), and the
bias margin the smallest of every bias and amplifier MOS that must be saturated, both at codes 0
and 255. The output window is the output PMOS's margin at code 255. Limits are 50 mV for each
margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - Span (mV)
     - Cell margin (mV)
     - Bias margin (mV)
     - Output window (mV)
     - Rows missed
   * - ss_cold_low_supply_bcs
     - 0.0013
     - 0.0012
     - 259.4
     - 50.9 (unit)
     - 53.5
     - 108.2
     - none
   * - ss_cold_low_supply_wcs
     - 0.0060
     - 0.0064
     - 315.2
     - 64.4 (unit)
     - 52.1
     - 89.1
     - none
   * - ss_hot_low_supply_bcs
     - 0.0037
     - 0.0046
     - 264.9
     - 23.6 (cascode)
     - 55.9
     - 91.4
     - cell_margin
   * - ss_hot_low_supply_wcs
     - 0.0067
     - 0.0063
     - 322.4
     - -10.4 (switch)
     - 51.9
     - 63.7
     - cell_margin
   * - ff_cold_low_supply_bcs
     - 0.0013
     - 0.0012
     - 260.6
     - 54.4 (unit)
     - 52.6
     - 128.6
     - none
   * - ff_cold_low_supply_wcs
     - 0.0054
     - 0.0059
     - 316.6
     - 68.2 (unit)
     - 51.6
     - 109.9
     - none
   * - ff_hot_low_supply_bcs
     - 0.0037
     - 0.0045
     - 266.5
     - 16.9 (cascode)
     - 55.9
     - 110.8
     - cell_margin
   * - ff_hot_low_supply_wcs
     - 0.0046
     - 0.0042
     - 324.1
     - -29.7 (switch)
     - 56.5
     - 83.6
     - cell_margin
   * - sf_hot_low_supply
     - 0.0037
     - 0.0045
     - 294.1
     - 9.8 (switch)
     - 57.6
     - 78.7
     - cell_margin
   * - fs_hot_low_supply
     - 0.0030
     - 0.0037
     - 294.9
     - -1.4 (switch)
     - 54.4
     - 91.5
     - cell_margin

What fails
----------

No bench failed to run or to converge at any crossing, and every row of the specification that
these benches carry is met: power-up takes 5.44 us or less, the phase margin is 74.4 degrees or
more, the 127 to 128 update settles in 60.9 ns or less with no wrong step, the supply current
stays at or below 0.643 mA, and DNL and INL stay below 0.007 LSB. Every row of the design's own
that these benches carry is met at every crossing, with one exception:

- **Cell margin** misses at every crossing of 1.08 V and 105 C: -29.7 mV (on switch, fast
  devices, passives wcs), -10.4 mV (on switch, slow devices, wcs), -1.4 and 9.8 mV on the
  skewed corners, and 16.9 and 23.6 mV with passives at bcs. It is met at 1.08 V and -40 C on
  slow and fast devices (50.9 mV or more). The row stands open in the pending list as out of
  reach: vout at code 255 is held at a level referred to vss so that the output window keeps
  50 mV there, and the cells share what is left.

The supply rejection is -50.0 dB or better at every crossing (worst ss, 105 C, 1.08 V, passives
bcs), the pin room 420 mV or more (worst ss, -40 C, 1.08 V, passives wcs), the reference loop's
phase margin 55.5 deg or more, the switch overlap 22.8 mV or more and the carry excursion
0.123 LSB or less. The bias margin is 51.6 mV or more and the output window 63.7 mV or more at
the ten linearity crossings.

What was not run
----------------

- The linearity bench, and with it DNL, INL, span and the three margin rows, was not run at the
  crossings at 1.32 V, nor at the skewed corners other than at 105 C and 1.08 V. The skewed
  corners were run with typical passives only.
- The Monte Carlo rows (monotonic, and DNL and INL under mismatch) were left out with
  ``--samples 0``.
- The function, recovery and span benches and the settling rows with the binary selects skewed
  were not run at the crossings.
- The bias generator and the amplifier are simulated from their schematics, as in the sign-off.
