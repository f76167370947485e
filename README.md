# SHIM

SHIM is an 8-bit segmented current-steering DAC in IHP SG13G2. It is the tuning actuator of a
gyroscope's mode-matching search, which steps a tuning voltage and watches the zero-rate output
fall towards its minimum. The search works only if every code step moves the output the right
way, so monotonicity at every corner and under mismatch is the one promise of this IP. It runs
from 1.08 to 1.32 V over -40 to 105 C.

The four upper bits select up to fifteen unary cascoded NMOS cells of 16 units each through a
thermometer code, and the four lower bits select binary cells of 8, 4, 2 and 1 units. At each
upper-bit carry one 16-unit cell turns on while 15 units turn off, so a few percent of mismatch
moves that step by a fraction of an LSB instead of reversing it. The selected current is sunk
from the virtual ground vg of a two-stage Miller amplifier, and its rppd feedback resistor Rf
(1.14 kohm at tt) turns it into vout above vref. Every unselected cell dumps into vout, so the
output stage carries the same current at every code.

```
 clk 1 MHz, code[7:0], rst_n  (from the chip, through their source impedance)
        |
 shim_logic (SystemVerilog): decode, register on the rising clock edge
        |  t1..t15 thermometer, b0..b3 binary
 shim_driver x19: cross-coupled gates on vdrv, the rising gate leads
        |  sp, sn
 shim_switch x19: 0.5/1 um NMOS pair, cell current to vg or to vout
        |
 shim_array: 255 units under cascodes, 15 x 16 + 8 + 4 + 2 + 1, drawn in common centroid
        ^ vbn, vbc
 shim_bias <- iref 10 uA: reference, ptat levels for vref, vbc and vdrv, low-supply clamp
        |
 shim_amp: vg held at vref, vout = vref + I(vg) x Rf, into 10 pF
```

The SHIM datasheet in `doc/` is written for a chip team that integrates the IP: ports, operating
conditions, the reference it needs, results at every corner, the model and the logic.

## Results

Figures from `signoff run signoff/shim.toml` on 2026-12-20 at commit 6a3b649, on the schematic
of every block except the current-cell array, which is simulated as its extraction (see the
array layout below). The estimated wire loads of vg, vout, vdrv and the switch gate lines stay
in `shim_core`. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, rppd high), ss_cold_low_res
(1.08 V, -40 C, rppd low), ff_hot (1.32 V, 105 C, rppd low) and the design's own
ff_hot_low_supply_high_res (ff, 1.08 V, 105 C, rppd high), where the array stack binds. The
Monte Carlo row uses 40 fixed-seed samples of the kit's mismatch models. The run ended SIGNOFF
OPEN, with only the two cell margin rows open (see below), and caught all three planted faults.
The linearity, function and model decks have since loosened their time-step control (trtol 20,
chgtol 1e-13), which moved the settled levels by 0.4 uV at most in a check at tt. The linearity
deck has since gone further (chgtol 1e-12 and the KLU solver), which moved no settled level by
more than 0.001 LSB at any corner or at 1.08 V and 105 C (see the guide Time step of the
linearity bench).

| Row of the specification | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high | Status |
|---|---|---|---|---|---|---|---|
| Monotonic, share of 40 Monte Carlo runs | at least 0.95 | | 1.00 | | | | met |
| DNL magnitude, nominal (LSB) | at most 0.5 | 0.0035 | 0.0011 | 0.0001 | 0.0114 | 0.0085 | met |
| INL magnitude, nominal (LSB) | at most 1 | 0.0037 | 0.0011 | 0.0005 | 0.0117 | 0.0074 | met |
| Span (mV) | at least 250 | | 307.8 | 253.1 | | | met |
| 127 to 128 settling to 0.5 LSB (ns) | at most 500 | 49.1 | 49.5 | 47.2 | 73.0 | 52.1 | met |
| Loop phase margin into 10 pF (deg) | at least 55 | 78.4 | 81.3 | 80.2 | 75.2 | 78.3 | met |
| Power-up to 0.5 LSB (us) | at most 20 | 5.23 | 5.52 | 5.62 | 5.53 | 5.64 | met |
| Supply current (mA) | at most 0.9 | 0.524 | | | | | met |
| Wrong steps through the logic | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Model minus transistors, ramp 112 to 143 (LSB) | at most 0.25 | 0.0057 | 0.0030 | 0.0025 | 0.0272 | 0.0064 | met |
| Wrong steps of the model on the search | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Failed checks of the logic's search bench | 0 | 0 | | | | | met |
| Unknown outputs after reset | 0 | 0 | | | | | met |
| Flow setup slack, slow and fast, 5 % derate (ns) | at least 0 | 797.8 | | | | | met |
| Flow hold slack (ns) | at least 0 | 0.152 | | | | | met |
| Flow routing and DRC violations | 0 | 0 | | | | | met |

The model figures come from the model against the schematic with the array extracted, and the
logic and flow figures from Icarus and OpenROAD. The stretch rows (DNL 0.25 LSB, INL 0.5 LSB)
are met on nominal devices by the same figures. Over the 40 Monte Carlo samples at ss_cold the
most negative DNL is -0.27 LSB on average (standard deviation 0.12, worst -0.68) and the largest
INL magnitude 0.53 LSB on average (0.18, worst 1.08), from the stretch rows `dnl_mismatch` and
`inl_mismatch` of the same run, whose bounds of -0.5 and 1 LSB are missed by one sample each.
No row of the specification applies these bounds under mismatch.

The design's own rows judge every MOS on its own (Vds - Vdsat, at codes 0 and 255), the switch
drive, the carry and the bias loops, at every corner and at 1.08 V and 105 C, which the
specification allows but none of its corners combines. Figures in mV unless given, same run:

| Row of the design | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high | Status |
|---|---|---|---|---|---|---|---|
| `cell_margin`: unit, cascode and conducting switch | at least 50 | 73.1 | 76.0 | 59.7 | 59.0 | 18.2 | out of reach, pending |
| `bias_margin`: every bias and amplifier MOS | at least 50 | 69.3 | 69.7 | 67.1 | 62.5 | 52.4 | met |
| `output_window`: output PMOS at code 255 | at least 50 | 188 | 131 | 229 | 239 | 59.5 | met |
| `switch_overlap`: larger gate overdrive of a switching pair | at least 0 | 30.3 | 19.2 | 18.9 | 50.2 | 56.7 | met |
| `carry_excursion`: wrong-way move on 127 to 128 (LSB) | at most 0.5 | 0.006 | 0.031 | 0.056 | 0.007 | 0.004 | met |
| `settling_with_skew`: binary selects 0.3 ns early or late (ns) | at most 500 | 51.8 | 52.5 | 50.0 | 74.4 | 56.2 | met |
| `switch_overlap_with_skew` | at least 0 | 38.3 | 26.6 | 24.1 | 47.0 | 56.4 | met |
| `carry_excursion_with_skew` (LSB) | at most 0.5 | 0.076 | 0.149 | 0.154 | 0.024 | 0.045 | met |
| `follower_phase_margin` (deg) | at least 45 | 51.9 | 56.8 | 55.5 | 47.5 | 52.3 | met |
| `clamp_idle`: clamp loop gain peak | at most 0.5 | 0.009 | 0.012 | 0.001 | 0.024 | | met |

| At 1.08 V and 105 C | Limit | ss, rppd high | ss, rppd low | ff, rppd low | ff, rppd high | Status |
|---|---|---|---|---|---|---|
| DNL magnitude (LSB) | at most 0.5 | 0.0075 | 0.0050 | 0.0043 | | met |
| INL magnitude (LSB) | at most 1 | 0.0067 | 0.0047 | 0.0037 | | met |
| Cell margin (mV) | at least 50 | 27.1 | 28.6 | 25.3 | | out of reach, pending |
| Bias and amplifier margin (mV) | at least 50 | 54.0 | 56.0 | 51.8 | | met |
| Output window (mV) | at least 50 | 54.0 | 97.0 | 101.8 | | met |
| Follower phase margin (deg) | at least 45 | 53.8 | 53.4 | 51.9 | | met |
| Clamp phase margin (deg) | at least 45 | 64.4 | 65.0 | 59.1 | 62.6 | met |

The cell margin rows stand in `signoff/pending` as out of reach, with four recorded attempts
(`out_of_reach` in `signoff/shim.toml`). At 1.08 V and 105 C the unit, cascode and on switch
need about 150 to 160 mV of Vdsat each and the output PMOS about 140 mV, so with 50 mV on each
the stack and the output need 34 to 39 mV more than the supply once rppd is high, and more since
the switches became narrower. The bias levels can only share that deficit among the three cell
devices. The narrower switches were kept, because they meet the switch overlap and the carry
excursion at every corner, and those bear on the direction of every step. No linearity figure
suffers at these points (DNL 0.0085 LSB or less).

| Bias level (mV), same run | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high |
|---|---|---|---|---|---|
| vref | 615 | 551 | 509 | 679 | 563 |
| vdrv | 790 | 830 | 797 | 738 | 667 |
| vdd - vdrv | 410 | 250 | 283 | 582 | 413 |
| LSB | 1.115 | 1.207 | 0.992 | 1.027 | 1.247 |

The amplifier's loop gain at low frequency is 80.4, 79.4, 82.2, 77.7 and 72.0 dB and its
unity-gain frequency 4.9, 4.8, 5.1, 4.8 and 3.9 MHz at tt, ss_cold, ss_cold_low_res, ff_hot and
ff_hot_low_supply_high_res (loop bench, worst of codes 0, 128 and 255). The idle supply current
after power-up from 0 V is 0.49 to 0.58 mA (startup bench, codes 0, 170 and 255).

The bias generator's two loops have their own bench (`bias_loops`). Each loop gain is the
return ratio between two of its nodes, -z12 z21 / (z11 z22), from AC test currents into the
flattened inner nodes, so the cell needs no break. It agreed within 0.3 deg with a voltage and
current injection at a break drawn into a copy of the cell (follower at tt, clamp at ff,
1.08 V and 105 C). The clamp draws current only at 1.08 V and 105 C, where the bench judges it.
The vref capacitor (5.4 pF) sets the clamp's margin: with 0.6 pF it was 35.7 to 41.3 deg there
(`bias_loops` bench before the change, see the note on the low-supply clamp's phase margin).

![DNL and INL of 40 Monte Carlo samples](doc/linearity_monte_carlo.png)

DNL and INL of the 40 Monte Carlo samples at ss_cold, array extracted, from the same run. The
red line is the specification's -0.9 LSB.

![The 127 to 128 update at each corner](doc/settling.png)

The 127 to 128 update through the logic at tt, ss_cold and ff_hot, array extracted, from the
same run, in LSB from the output at the end of the clock period. The grey band is the 0.5 LSB
of the settling row. After the large 255 to 127 step one microsecond earlier, vout swings
slowly by a few mV. At tt the swing was traced to the reference follower loop: the step knocks
the unit gate by 1 to 3 mV through the amplifier's bias line vbamp, and the loop pulls it back
with one overshoot over about a microsecond. The gate reaches vout through vref and through vbn
to the array. With the 5.4 pF vref capacitor its second lobe was about 1.3 mV at tt (down from
2.1 mV); ff_hot was not traced again. No row judges the swing, and the search reads settled
outputs once a microsecond.

`make plots` redraws these and the datasheet's plots from the last `signoff run` with
`doc/plots.py` (it needs matplotlib).

### The real-number model

`model/shim_dac_model.sv` models the whole DAC for a chip's own simulations. `shim_dac_model`
has the logic's ports (clk, rst_n, code[7:0]) and vout as a real, and `shim_analog_model` inside
it turns the registered selects into vout:

    vout = vref + vos + rf x (sum of the selected cells' currents)

and steps the output through the loop as two poles, which it derives from the loop's unity-gain
frequency and phase margin (L(s) = wa / (s (1 + s/p2)), closed on itself). It reads its
parameters at time 0 from a file of names and values (`+shim_params=FILE`). Each value comes
from a block run at the corner in question: each select's cell current through its on switch
into vg held at vref, vref, the amplifier's offset and its transresistance rf (Rf less the loop's
own gain error, fitted over the full-scale current), the loop's unity-gain frequency and phase
margin at code 128, and the units' gm/Id. `+shim_placement=FILE` with `+gradient_x_mv` and
`+gradient_y_mv` adds a linear threshold gradient across the array (mV from one edge to the
other), applied to each unit through the drawn map that `make layout` writes.

The `model` bench (`bench/model_bench.py`, a command bench) makes those block runs through
signoff's header and netlists, writes the parameter file, runs the whole DAC on transistors on
the 32-code ramp 112 to 143 (1 us a code), runs the model on the same ramp in Icarus, and prints
`error_lsb`, the largest magnitude of model minus transistors in LSB of the transistors' own end
points. It also runs the model on the function bench's search sequence and prints
`wrong_steps` by the same 0.1 LSB rule.

| Model bench, same run | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high |
|---|---|---|---|---|---|
| `error_lsb`, model minus transistors (LSB) | 0.0057 | 0.0030 | 0.0025 | 0.0272 | 0.0064 |
| `wrong_steps` of the model on the search | 0 | 0 | 0 | 0 | 0 |

![Model minus transistors on the ramp](doc/model_ramp.png)

The planted circuit fault wires the switch pairs of b0 and b3 to each other's cells. The model's
parameters then follow the wiring, and the model finds the step from code 129 to 130 moving
down, which fails `model_search` at every corner (the faults check of the same run).

`make gradient` gives the INL of the model under a 1 mV threshold gradient for the drawn
placement and for a plain row-by-row placement of the same cells (each unary cell in one row,
the binary cells in the last row), with the parameters of a model run at tt. Diagonal means
1 mV in x and 1 mV in y together. From the model:

| 1 mV gradient | Drawn placement | Row-by-row placement |
|---|---|---|
| x | 0.0007 | 0.0425 |
| y | 0.0007 | 0.6046 |
| diagonal | 0.0013 | 0.5990 |

INL magnitude in LSB (end-point), from the model with parameters of `make gradient` at tt on
2026-12-20 (schematic with the array extracted).

A linear gradient cancels inside every unary cell of the drawn array, because each has one unit
in every row and every column, and what remains comes from the binary cells on the diagonal.

### The logic's own benches

The `logic` bench runs two Icarus testbenches on `rtl/shim_logic.sv` with the model behind it,
its parameters from block runs at tt. `bench/shim_logic_tb.sv` drives a search-shaped sequence
(coarse steps, a bisection onto mid-scale, single codes across the 127 to 128 carry with holds
and reversals, and every lower carry up and down, 90 updates), and after every update checks the
registered selects against its own decode (code / 16 ones from the first thermometer select,
code % 16 on the binary selects) and the model's settled output against the way the code moved.
It prints `failures`. `bench/shim_reset_tb.sv` asserts reset with the clock and code unknown,
clocks with the code unknown, then releases reset with a known code, and counts every output
bit (and the model's output) that is ever unknown from the assertion on. It prints
`unknown_outputs`.

Both pass in the same run: 180 checks with no failure, and no unknown output. The planted logic
fault decodes the thermometer with >= instead of >, and the search bench fails 90 of its checks.

### The logic in the stock flow

`make flow` takes `shim_logic` (19 registers and 24 other cells after synthesis) through the kit's
stock OpenROAD flow, from Verilog to GDS on a die of 160 um by 160 um, in about 2 minutes on two
cores. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries
together, with every delay derated by 5 %. Inputs and outputs may use a fifth of the 1 us period,
and their least delay is zero, so the flow adds 12 hold delay cells behind the inputs. Figures from
`signoff sim signoff/shim.toml flow` on 2026-12-20, read from the flow's finish metrics, its
per-corner slack report and its detailed-route report:

| Figure | Limit | slow | fast | Judged | Status |
|---|---|---|---|---|---|
| Setup slack (ns) | at least 0 | 797.80 | 799.08 | 797.80 | met |
| Hold slack (ns) | at least 0 | 0.360 | 0.152 | 0.152 | met |
| Routing and design-rule violations | 0 | | | 0 | met |

The violations are the router's DRC markers, nets that break the antenna rule, and pins over the
libraries' slew, capacitance and fanout limits. The router's own rules stand in for a DRC deck:
no KLayout DRC or LVS runs on the flow's GDS.

## The current-cell array

`layout/shim_array.tcl` draws the array in Magic from the kit's device generators, and
the notes on the array layout beside it describe the placement, routing and extraction. Unary cell ck takes column
(row + k) mod 16 of every row of a 16 x 16 grid, so it has one unit in each row and each column.
The binary cells sit on the diagonal in pairs mirrored about the centre, inside a ring of dummy
units, with a substrate tap under every row. `make layout` prints each cell's centroid offset
from the centre of the grid:

| Cell | Units | x offset (um) | y offset (um) |
|---|---|---|---|
| c1 ... c15 | 16 each | 0 | 0 |
| cb3 | 8 | 0 | 0 |
| cb2 | 4 | 0 | 0 |
| cb1 | 2 | 0 | 0 |
| cb0 | 1 | -2.5 | -3.6 |
| spare (dummy) | 1 | 2.5 | 3.6 |

![The drawn array](doc/shim_array.png)

The drawn array, 95.8 um by 130.8 um, from `make layout-png`.

`signoff run signoff/shim_array.toml` on 2026-12-20 passed: no DRC violation in the kit's
KLayout deck, an LVS match (38 devices and 22 ports after merging), 2056 fF of wiring, and the
array's own row. The planted layout fault (a unit of cb2 wired into cb1) fails LVS. The whole DAC
simulates the extraction with each cell's units merged into one line with M, which keeps each
cell's mismatch that of its unit count. The array's own row holds every drain at 0.55 V and
compares each unary cell's current with 16 mean unit currents. On the merged netlist it reads
about 5e-11 LSB, so it checks the wiring. `signoff/shim_array_rc.toml` runs the same row on
Magic's flat extraction with wire resistance, where the vss drop gives 4.4e-4, 5.5e-4 and
3.5e-4 LSB at tt, ss_cold and ff_hot against a bound of 0.002 LSB.

## The steering row

`cells/shim_steer.spice` holds the 19 drivers and switch pairs as one leaf block, and
`layout/shim_steer.tcl` draws it below the array, one 5.0 um column a cell line with the pair at
the top and its driver beneath. The cell lines leave its top edge where the array's drains
arrive, so the two join by abutment. The notes on the steering row layout give the placement,
routing and ports.

![The drawn steering row](doc/shim_steer.png)

The drawn steering row, 99.0 um by 53.3 um, from `make layout-png`.

`signoff run signoff/shim_steer.toml` on 2026-12-20 (row of commit b9b5011) passed: no DRC
violation, 236 devices and 43 ports matched in LVS, 672 fF of wiring in the merged netlist, and
the row's own switch overlap through the 127 to 128 carry and back (t8 and every binary pair,
cell lines on bench sinks, vdrv through 3 kohm and 15 pF) of 30.5, 27.9 and 40.1 mV at tt,
ss_cold and ff_hot. Each binary sp and sn line carries dummy fingers on vss that bring it to the
sixteen switch gates of a unary line. Without them the drawn binary lines were light enough for
the held gate to overshoot, and the b0 pair's switch overlap fell to -6.4 mV at ss_cold (see the
note on the binary gate lines).

`signoff/shim.toml` simulates the row as its extraction. With it the switch rows of the settling
bench are met at every corner. Figures from `signoff sim signoff/shim.toml settling --corner
CORNER --samples 0 -j 1` on 2026-12-20 at commit b9b5011, array and row extracted, bias and
amplifier as schematics, with the worse of the two skews:

| Row | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high |
|---|---|---|---|---|---|---|
| `switch_overlap` (mV) | at least 0 | 29.4 | 25.6 | 30.8 | 36.9 | 49.4 |
| `switch_overlap_with_skew` (mV) | at least 0 | 27.2 | 26.3 | 29.8 | 35.5 | 48.2 |
| `carry_excursion` (LSB) | at most 0.5 | 0.016 | 0.108 | 0.185 | 0.028 | 0.010 |
| `carry_excursion_with_skew` (LSB) | at most 0.5 | 0.108 | 0.178 | 0.265 | 0.128 | 0.015 |
| 127 to 128 settling (ns) | at most 500 | 70.4 | 67.1 | 62.3 | 99.6 | 69.9 |
| `settling_with_skew` (ns) | at most 500 | 71.8 | 68.7 | 64.1 | 100.2 | 72.3 |

Against the schematic row in the results above, the loaded binary lines draw more charge from
vdrv at the carry, so the carry excursion and the settling time grow. The linearity bench at
ss_cold gave a DNL of 0.0020 LSB and a cell margin of 76.0 mV, and the function bench at tt no
wrong step, in runs of the same commit. The other benches were not run at this commit.

## Using it

You need the `signoff` command, which is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. While the parts in `signoff/pending` are missing, a run ends
SIGNOFF OPEN and prints them. You also need ngspice 45, Icarus Verilog with d_cosim support in
ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME` with OpenROAD and Yosys, GNU make and Python 3 with pytest.

| Command | What it does |
|---|---|
| `make` | builds the logic and the array layout, and runs the whole DAC at tt through the logic (settling and function benches) |
| `make layout` | draws the array and the steering row, extracts them and writes their merged netlists into `build/layout/` |
| `make flow` | takes the logic through the stock OpenROAD flow into `build/flow/` and prints its slack and violations |
| `make check` | what CI runs: builds, runs the tests of the measurement code and `signoff run` on each configuration in `signoff/` |
| `make hot-supply` | linearity and margins at 1.08 V and 105 C, slow devices with rppd at both ends and fast devices with rppd low |
| `make reltol-check` | settling at tt with reltol 1e-5 instead of 1e-4 |
| `make linearity-step` | the linearity deck against a copy with its former time-step settings at one point (`STEP_CORNER`, `STEP_AT`), and their largest differences |
| `make crossed` | the short bench of each block at every crossing of process, supply, temperature and passive ends, and linearity where a margin binds, into `build/crossed/` (see Crossed corners) |
| `make gradient` | the model bench at tt, then the model's INL under a 1 mV threshold gradient for the drawn and a row-by-row placement |
| `make noise` | output noise at code 128 at the four locked corners, an estimate from .noise (`bench/noise.toml`) |
| `make plots` | redraws the README's and the datasheet's plots from the last `signoff run` (needs matplotlib) |
| `make layout-png` | redraws `doc/shim_array.png` and `doc/shim_steer.png` (needs KLayout's Python module) |

`.ci/run` installs what is missing, runs `make check` and prints `signoff/pending`.

### Bench times

Time of each run in `signoff run signoff/shim.toml` on 2026-12-20 at commit 6a3b649 on this
machine (8 cores, all busy, and at times shared with other simulations), one ngspice thread a
run, with the array extracted, from the run folders' log times.

| Bench | Analysis | Runs | Time a run |
|---|---|---|---|
| linearity | operating point and a 256 us transient staircase | 48 | 285 s on average, 448 s at most |
| settling | 4.5 us transient through the logic | 15 | 33 s |
| function | 21.5 us transient through the logic | 5 | 154 s |
| loop | two AC sweeps at each of three codes | 5 | 19 s |
| supply | 4 us transient | 1 | 10 s |
| startup | three operating points and three 20 us power-ups | 5 | 45 s |
| bias_loops | an operating point and four AC sweeps | 9 | 14 s |
| model | four block runs, a 32 us transistor ramp and two Icarus runs | 5 | 64 s |
| logic | block runs at tt and two Icarus testbenches | 1 | 12 s |
| flow | the stock OpenROAD flow from Verilog to GDS, two cores | 1 | 150 s |

The run took 39.6 min of wall time and 261 min of CPU time, 228 min of it in the 48 linearity
runs (40 of them the Monte Carlo samples). The planted faults took 292 s more. Since then the
linearity, function and model ramp decks loosen ngspice's time-step control (trtol 20, chgtol
1e-13). In a hand run of the tt linearity deck next to the unchanged one, that took 128 s
against 203 s and moved no settled level by more than 0.4 uV. A 0.5 us hold a code instead of
1 us saved nothing in the same comparison and moved the levels by 17 uV. KLU instead of
ngspice's sparse solver gave the same levels and saved about 5 % in one comparison at ss_cold.
In the later comparison of the time-step guide the sparse solver's factorization took 16 to 37 s
of a run at ss_cold, ss_cold_low_res, ff_hot and ff_hot at 1.08 V, and KLU's under 3 s.
`signoff run signoff/shim_array.toml` takes about 35 s and `signoff/shim_array_rc.toml` about
2 min.

`.ci/run` in a fresh clone of commit 6765a6f, with `../shared` beside it and an empty HOME,
took 27.7 min on this machine with nothing else running (`make check` 1664 s: `signoff run
signoff/shim.toml` 1178 s for its rows and 327 s for the three planted faults, then the two
array configurations). A later fresh clone of the main branch, before the changes below, took
2300 s: 1462 s for the rows (about 11,000 CPU seconds, 8612 of them in the 48 linearity runs)
and 613 s for the faults.

Three changes since then bear on that time. The linearity deck's new time-step settings took
422 s against 643 s over its eight nominal runs in a side-by-side comparison (see the guide Time
step of the linearity bench). The function bench's search now has 28 updates (28.5 us) instead
of 21, with the jumps 0 to 254, 255 to 1 and 0 to 127 each followed by a single code step,
which adds a third to its time points. At tt the new sequence gives no wrong step on
transistors, the single steps after the three jumps reading 0.97, 0.92 and 0.98 LSB, nor on
the model (`signoff sim signoff/shim.toml function --corner tt` and `model --corner tt` on
2026-12-20, array extracted). The swapped-driver fault now targets `carry_excursion`
of the 4.5 us settling bench instead of the function bench, and the patched copy misses it by
35.7 to 36.0 LSB against 0.5 at all five corners (0.004 to 0.056 LSB without the patch), from
`signoff sim signoff/shim.toml settling --corner CORNER --at skew=0` on a patched copy and on
the clone on 2026-12-20. Scaling that 2300 s run by bench:

| Bench | Runs | Time a run before | Expected time a run | Expected CPU time |
|---|---|---|---|---|
| linearity | 48 | 179 s | 118 s (x 0.66) | 5680 s |
| function | 5 | 154 s | 205 s (x 1.33) | 1020 s |
| other benches | 42 | | unchanged | 1580 s |
| fault: swapped driver | 5 | 154 s (function) | 33 s (settling) | 165 s |
| fault: binary switches | 5 | 64 s (model) | unchanged | 320 s |
| fault: thermometer decode | 1 | 12 s (logic) | unchanged | 12 s |

The rows' CPU time falls from about 11,000 s to 8,300 s, and at that run's 7.5 busy cores
that is about 1110 s of wall time. If the faults' wall time follows their CPU time (1102 s before,
497 s now), they take about 280 s. With the 225 s that the rest of `.ci/run` took, CI should
take about 1610 s (27 min). This is an estimate from the runs above, not a measured `.ci/run`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `shim_core` and `shim_dac` are the levels above the leaf blocks |
| `layout/` | the Magic scripts of the array and the steering row, their extraction script and the merger of parallel devices |
| `model/` | the real-number SystemVerilog model and the gradient study |
| `rtl/` | the decoder and update register |
| `flow/` | the logic's flow configuration, constraints and run script |
| `bench/` | ngspice decks, the co-simulation wrapper of the logic, the generators of code stimulus and margin probes, and the measurement scripts |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the planted faults |
| `doc/` | the datasheet, the design review, notes on design failures, the attempt records of the cell margin, the guides to the crossed corners and to the linearity bench's time step, and the plots |
