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

Their figures agree with the last sign-off run of those corners to the printed digits (for
example a cell margin of 27.2 mV and a switch overlap of -0.1 mV at ``ff_hot_low_supply_wcs``).

Running the benches
-------------------

``make crossed`` runs, at every crossed corner, the start-up and supply benches for the bias, the
loop bench for the amplifier, the settling bench for the drivers and switches, and the array
bench for the current cells. It runs the linearity bench, which also prints the device margins,
only at the crossings where a margin is likely to bind. Each run is one
``signoff sim bench/crossed.toml BENCH --corner NAME --samples 0`` (or ``bench/crossed_array.toml``
for the array) with one ngspice thread and the fixed seed, three runs at a time, into
``build/crossed/``. The target then prints every figure and every missed row as a table in
``build/crossed/table.md``, and fails if any run printed no figures.

The side configurations include the locked limits, so every locked row of a bench is judged at
every crossed corner, including rows that the specification holds at fewer corners (span and
supply current). The design's margin, switch overlap and carry rows are copied into
``bench/crossed.toml`` so that they are judged there too. These runs are not part of
``make signoff`` and do not gate it.

Results
-------

All figures below come from ``make crossed`` on 2026-12-20 at commit 1914e9e, on the schematic
of the bias, amplifier, drivers and switches with the current-cell array simulated as its
merged extraction, as the sign-off simulates it. Devices are nominal (no mismatch). The two
linearity runs at ``ff_cold_low_supply_bcs`` and ``ff_cold_low_supply_wcs`` were added to the
target afterwards and run the same day with the same command. All 130 runs completed and
converged.

Short benches
~~~~~~~~~~~~~

Power-up is to within 0.5 LSB of the held code, the worst of codes 0, 170 and 255. The phase
margin is the worst of codes 0, 128 and 255 into 10 pF. Settling is the 127 to 128 update to
0.5 LSB through the logic; every crossing gave 0 wrong steps. The unary error is the array
bench's largest unary cell error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (us)
     - Supply (mA)
     - Phase margin (deg)
     - Settling (ns)
     - Switch overlap (mV)
     - Carry excursion (LSB)
     - Unary error (LSB)
     - Rows missed
   * - ss_cold_low_supply_bcs
     - 5.42
     - 0.512
     - 73.6
     - 58.7
     - -37.0
     - 0.53
     - 4.2e-11
     - switch_overlap, carry_excursion
   * - ss_cold_low_supply_wcs
     - 5.50
     - 0.497
     - 77.4
     - 62.4
     - -35.0
     - 0.44
     - 4.9e-11
     - switch_overlap
   * - ss_cold_high_supply_bcs
     - 5.24
     - 0.528
     - 73.8
     - 58.7
     - -37.4
     - 0.40
     - 4.2e-11
     - switch_overlap
   * - ss_cold_high_supply_wcs
     - 5.28
     - 0.511
     - 77.8
     - 62.5
     - -39.2
     - 0.32
     - 4.9e-11
     - switch_overlap
   * - ss_hot_low_supply_bcs
     - 5.50
     - 0.524
     - 73.8
     - 64.4
     - -11.0
     - 0.11
     - 4.1e-11
     - switch_overlap
   * - ss_hot_low_supply_wcs
     - 5.60
     - 0.497
     - 78.7
     - 68.8
     - -7.2
     - 0.16
     - 6.1e-11
     - switch_overlap
   * - ss_hot_high_supply_bcs
     - 5.38
     - 0.554
     - 72.4
     - 78.5
     - -17.9
     - 0.02
     - 4.1e-11
     - switch_overlap
   * - ss_hot_high_supply_wcs
     - 5.61
     - 0.529
     - 78.4
     - 68.2
     - -19.0
     - 0.02
     - 6.1e-11
     - switch_overlap
   * - ff_cold_low_supply_bcs
     - 5.13
     - 0.518
     - 73.0
     - 52.4
     - -24.8
     - 0.25
     - 1.2e-11
     - switch_overlap
   * - ff_cold_low_supply_wcs
     - 5.20
     - 0.503
     - 76.8
     - 56.1
     - -23.7
     - 0.21
     - 4.1e-11
     - switch_overlap
   * - ff_cold_high_supply_bcs
     - 5.25
     - 0.535
     - 73.1
     - 52.9
     - -28.1
     - 0.17
     - 1.2e-11
     - switch_overlap
   * - ff_cold_high_supply_wcs
     - 5.29
     - 0.517
     - 77.4
     - 56.9
     - -27.8
     - 0.15
     - 4.1e-11
     - switch_overlap
   * - ff_hot_low_supply_bcs
     - 5.57
     - 0.527
     - 73.3
     - 59.2
     - -1.8
     - 0.02
     - 3.3e-11
     - switch_overlap
   * - ff_hot_low_supply_wcs
     - 5.67
     - 0.500
     - 78.4
     - 60.0
     - -0.1
     - 0.05
     - 3.9e-11
     - switch_overlap
   * - ff_hot_high_supply_bcs
     - 5.49
     - 0.559
     - 71.8
     - 84.5
     - -11.8
     - 0.01
     - 3.3e-11
     - switch_overlap
   * - ff_hot_high_supply_wcs
     - 5.69
     - 0.533
     - 78.0
     - 60.2
     - -11.7
     - 0.01
     - 3.9e-11
     - switch_overlap
   * - sf_cold_low_supply
     - 5.30
     - 0.506
     - 75.4
     - 57.9
     - -29.1
     - 0.33
     - 4.1e-11
     - switch_overlap
   * - sf_cold_high_supply
     - 5.26
     - 0.521
     - 75.7
     - 58.5
     - -31.8
     - 0.23
     - 4.1e-11
     - switch_overlap
   * - sf_hot_low_supply
     - 5.53
     - 0.510
     - 76.4
     - 64.5
     - -6.9
     - 0.05
     - 1.5e-12
     - switch_overlap
   * - sf_hot_high_supply
     - 5.58
     - 0.545
     - 73.3
     - 79.2
     - -14.6
     - 0.01
     - 1.5e-12
     - switch_overlap
   * - fs_cold_low_supply
     - 5.14
     - 0.507
     - 75.5
     - 57.3
     - -32.1
     - 0.41
     - 1.3e-11
     - switch_overlap
   * - fs_cold_high_supply
     - 5.27
     - 0.522
     - 75.7
     - 57.6
     - -35.6
     - 0.31
     - 1.3e-11
     - switch_overlap
   * - fs_hot_low_supply
     - 5.60
     - 0.511
     - 76.2
     - 63.2
     - -4.4
     - 0.10
     - 4.5e-11
     - switch_overlap
   * - fs_hot_high_supply
     - 5.61
     - 0.546
     - 73.2
     - 82.6
     - -15.8
     - 0.01
     - 4.5e-11
     - switch_overlap

Linearity and margins
~~~~~~~~~~~~~~~~~~~~~

DNL and INL are magnitudes over every code, end-point. The cell margin is the smallest
Vds - Vdsat of a unary cell's unit, cascode and conducting switch, and the bias margin the
smallest of every bias and amplifier MOS that must be saturated, both at codes 0 and 255. The
output window is the output PMOS's margin at code 255. Limits are 50 mV for each margin.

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
     - 0.0016
     - 0.0014
     - 254.4
     - 62.5 (unit)
     - 67.2
     - 227.3
     - none
   * - ss_cold_low_supply_wcs
     - 0.0005
     - 0.0010
     - 309.4
     - 79.7 (unit)
     - 69.8
     - 129.7
     - none
   * - ss_hot_low_supply_bcs
     - 0.0022
     - 0.0024
     - 260.4
     - 31.9 (unit)
     - 48.1 (bias xref)
     - 95.7
     - cell_margin, bias_margin
   * - ss_hot_low_supply_wcs
     - 0.0100
     - 0.0092
     - 316.9
     - 33.8 (unit)
     - 48.8 (bias xref)
     - 52.4
     - cell_margin, bias_margin
   * - ff_cold_low_supply_bcs
     - 0.0017
     - 0.0015
     - 256.2
     - 69.4 (cascode)
     - 64.1
     - 216.9
     - none
   * - ff_cold_low_supply_wcs
     - 0.0002
     - 0.0014
     - 311.6
     - 84.8 (cascode)
     - 67.0
     - 117.9
     - none
   * - ff_hot_low_supply_bcs
     - 0.0055
     - 0.0049
     - 262.9
     - 29.4 (cascode)
     - 44.0 (bias xref)
     - 100.6
     - cell_margin, bias_margin
   * - ff_hot_low_supply_wcs
     - 0.0116
     - 0.0106
     - 319.9
     - 27.2 (cascode)
     - 44.8 (bias xref)
     - 58.0
     - cell_margin, bias_margin
   * - sf_hot_low_supply
     - 0.0070
     - 0.0064
     - 289.4
     - 32.8 (cascode)
     - 49.4 (bias xref)
     - 73.9
     - cell_margin, bias_margin
   * - fs_hot_low_supply
     - 0.0089
     - 0.0084
     - 290.7
     - 32.6 (cascode)
     - 43.7 (bias xref)
     - 78.5
     - cell_margin, bias_margin

What fails
----------

No bench failed to run or to converge at any crossing, and every row of the specification that
these benches carry is met: power-up takes 5.7 us or less, the phase margin is 71.8 degrees or
more, the 127 to 128 update settles in 84.5 ns or less with no wrong step, the supply current
stays at or below 0.559 mA, and DNL and INL stay below 0.012 LSB. The rows missed are the
design's own rows that already stand open in the pending list, and the crossings move their
worst figures as follows.

- **Switch overlap** is negative at every crossing, from -0.1 mV (fast devices, hot, low supply)
  to -39.2 mV at ``ss_cold_high_supply_wcs``, which is below the -35.0 mV of ``ss_cold``. The
  smallest pair is always one of the two smallest binary cells, b0 or b1, during the update at
  1.5 us. The cause is the one known for the locked corners: the on switch has only about 60 mV
  of static overdrive on vdrv. Cold is worse than hot by 16 to 28 mV, and 1.32 V is worse than
  1.08 V by 0.4 to 11.8 mV on every device and passive corner.
- **Carry excursion** is 0.53 LSB at ``ss_cold_low_supply_bcs`` against 0.5 LSB and is met at
  every other crossing. It is largest on slow devices, cold and at low supply, with rppd at bcs,
  where the LSB is smallest (1.00 mV). With the capacitors and HBT at wcs instead
  (``ss_cold_low_res``), the last sign-off run gives 0.59 LSB.
- **Cell margin and bias margin** miss at every crossing of 1.08 V and 105 C, on every device
  corner: the cell margin is 27.2 to 33.8 mV and the bias margin 43.7 to 49.4 mV. The cell
  margin binds on the unit on slow devices and on the cascode on fast and skewed ones. The bias
  margin binds on the bias block's reference unit xref in every case, and is lowest at
  ``fs_hot_low_supply`` (43.7 mV), below the 44.0 mV known at fast devices with rppd low. At
  1.08 V and -40 C both margins are met on slow and fast devices (62.5 mV or more).

Changes since these runs
------------------------

The design changed after these runs, and the crossed corners were not all run again. The bias
levels were rebalanced (the note on the bias levels, attempt 3), the cell switches became
0.5 um wide with lighter driver hold devices (the note on the driver breaking before it makes,
attempt 5), the switch source level moved down by about 10 mV, and the vref bypass grew to
5.4 pF. On the design with the narrower switches, before the switch source level moved, the
settling bench at ss, -40 C, 1.32 V with
passives at wcs, the worst crossing for the switch overlap above, gave +17.1 mV of overlap and
0.008 LSB of carry excursion (``signoff sim signoff/shim.toml settling --corner ss_cold --at
vdd=1.32 --samples 0``, schematic with the array extracted). The sign-off corners give the
current figures of every row.

What was not run
----------------

- The linearity bench, and with it DNL, INL, span and the three margin rows, was not run at the
  crossings at 1.32 V, nor at the skewed corners other than at 105 C and 1.08 V. The skewed
  corners were run with typical passives only.
- The Monte Carlo rows (monotonic, and DNL and INL under mismatch) were left out with
  ``--samples 0``.
- The function bench and the settling rows with the binary selects skewed were not run at the
  crossings.
- Only the array is extracted; the other blocks are simulated from their schematics, as in the
  sign-off.
