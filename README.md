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
(1.17 kohm at tt) turns it into vout above vref. Every unselected cell dumps into vout, so the
output stage carries the same current at every code.

The bias generator refers every level to vss, so with a cascoded reference source like that of
the supply rejection bench (116 Mohm or more) vout rejects the supply by 50 dB or more.
A 10 Mohm source, the least that the operating conditions allow, adds a share of its own and
leaves less than 50 dB at tt and at every point run at 105 C (SHIM datasheet, introduction and
Operating conditions). vout at code 255 is held at about 0.88 V at every corner of the
datasheet, with rppd at either end: twice the difference between the gate-source voltages of a
thick-oxide and a thin-oxide NMOS, scaled by a ratio of rppd. These corners move the thin- and
thick-oxide devices alike; a skew between the two oxide families, which the kit corners
independently, moves the level, and no run of this project skews them, so the size of that shift
is not given. vref is that level less a replica of the span (15 unit currents in 17 times Rf),
so a high sheet resistance lowers vref instead of lifting vout into the output device. The iref
pin is held by a loop at a level referred to vss, which leaves a cascoded reference source
0.42 V or more below vdd.

```
 clk 1 MHz, code[7:0], rst_n  (from the chip, through their source impedance)
        |
 shim_logic (SystemVerilog): decode, register on the rising clock edge
        |  t1..t15 thermometer, b0..b3 binary
 shim_steer: 19 drivers (cross-coupled gates on vdrv) and 19 switch pairs (0.5/1 um NMOS),
        |  each cell's current to vg or to vout; drawn as one row
 shim_array: 255 units under cascodes, 15 x 16 + 8 + 4 + 2 + 1, drawn in common centroid
        ^ vbn, vbc
 shim_bias <- iref 10 uA: reference loop, threshold-difference top of the span, vref, vbc,
        |   vdrv and the amplifier's bias, every level referred to vss
 shim_amp: vg held at vref, vout = vref + I(vg) x Rf, into 10 pF
```

The SHIM datasheet in `doc/` is written for a chip team that integrates the IP: ports, operating
conditions, the reference it needs, results at every corner, the model and the logic.

## Results

Figures from `signoff run signoff/shim.toml`, run by `.ci/run` in a fresh clone of commit
e7233b6 on 2026-12-21, on the schematic of the bias generator and the amplifier, with the
current-cell array and the steering row simulated as their extractions (see the layouts below).
Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, rppd high), ss_cold_low_res (1.08 V, -40 C,
rppd low), ff_hot (1.32 V, 105 C, rppd low) and the design's own ff_hot_low_supply_high_res (ff,
1.08 V, 105 C, rppd high). The Monte Carlo rows use 40 fixed-seed samples of the kit's mismatch
models. The run ended SIGNOFF OPEN, with only the two cell margin rows open (see below), and
caught all three planted faults.

| Row of the specification | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high | Status |
|---|---|---|---|---|---|---|---|
| Monotonic, share of 40 Monte Carlo runs | at least 0.95 | | 1.00 | | | | met |
| DNL magnitude, nominal (LSB) | at most 0.5 | 0.0038 | 0.0060 | 0.0026 | 0.0035 | 0.0046 | met |
| INL magnitude, nominal (LSB) | at most 1 | 0.0037 | 0.0064 | 0.0022 | 0.0049 | 0.0042 | met |
| Span (mV) | at least 250 | | 315.2 | 259.5 | | | met |
| 127 to 128 settling to 0.5 LSB (ns) | at most 500 | 49.1 | 48.9 | 42.9 | 52.6 | 57.8 | met |
| Loop phase margin into 10 pF (deg) | at least 55 | 77.7 | 80.6 | 79.4 | 74.5 | 78.2 | met |
| Power-up to 0.5 LSB (us) | at most 20 | 5.18 | 5.44 | 5.28 | 5.18 | 5.21 | met |
| Supply current (mA) | at most 0.9 | 0.622 | | | | | met |
| Wrong steps through the logic | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Model minus transistors, ramp 112 to 143 (LSB) | at most 0.25 | 0.0085 | 0.0049 | 0.0044 | 0.0184 | 0.0220 | met |
| Wrong steps of the model on the search | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Failed checks of the logic's search bench | 0 | 0 | | | | | met |
| Unknown outputs after reset | 0 | 0 | | | | | met |
| Flow setup slack, slow and fast, 5 % derate (ns) | at least 0 | 797.8 | | | | | met |
| Flow hold slack (ns) | at least 0 | 0.152 | | | | | met |
| Flow routing and DRC violations | 0 | 0 | | | | | met |

The model figures come from the model against the transistors with the array and the steering
row extracted, and the logic and flow figures from Icarus and OpenROAD. The stretch rows (DNL
0.25 LSB, INL 0.5 LSB) are met on nominal devices by the same figures. Over the 40 Monte Carlo
samples at ss_cold the most negative DNL is -0.26 LSB on average (standard deviation 0.12, worst
-0.50) and the largest INL magnitude 0.54 LSB on average (0.16, worst 0.94), from the stretch rows
`dnl_mismatch` and `inl_mismatch` of the same run. `dnl_mismatch` misses its bound of -0.5 LSB
by 0.003 LSB in one sample. No row of the specification applies these bounds under mismatch.

### In a chip's surroundings

These rows of the design's own feed iref from a low-voltage cascoded PMOS mirror on the DAC's
own vdd (`bench/iref_source.inc`, 116 Mohm or more), as a chip's reference reaches the pin. Same
run:

| Row of the design | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high | Status |
|---|---|---|---|---|---|---|---|
| `psrr`: vout/vdd at 1 kHz, worse of codes 0 and 255 (dB) | at most -40 | -52.8 | -57.8 | -54.4 | -52.4 | -53.0 | met |
| `pin_room`: vdd less the iref pin (mV) | at least 350 | 632 | 420 | 422 | 883 | 635 | met |
| `recovery`: vout 1 us after 0 to 254 and 255 to 1 (LSB) | at most 0.1 | 0.015 | 0.023 | 0.012 | 0.014 | 0.017 | met |
| `span_with_source` (mV) | at least 250 | | | 261.1 | | | met |
| `span_mismatch`: mean less three sigma, 40 samples (mV) | at least 250 | | | 253.6 | | | met |

At 1.08 V and 105 C the supply rejection is -54.6, -50.0 and -51.0 dB and the pin room 527, 529
and 638 mV on slow devices with rppd high and low and on fast devices with rppd low. The 40
samples of the span at ss_cold_low_res lie between 255.7 and 269.9 mV (mean 263.2 mV, standard
deviation 3.2 mV). The recovery bench couples 1 fF from select t8 onto the iref pin, and the
function sequence now holds the jumps 0, 254, 255 and 255, 1, 0 and 0, 127, 128, with no wrong
step at any corner.

### Operating windows and loops

The design's own rows judge every MOS on its own (Vds - Vdsat, at codes 0 and 255), the switch
drive, the carry and the reference loop, at every corner and at 1.08 V and 105 C, which the
specification allows but none of its corners combines. Figures in mV unless given, same run:

| Row of the design | Limit | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high | Status |
|---|---|---|---|---|---|---|---|
| `cell_margin`: unit, cascode and conducting switch | at least 50 | 57.0 | 64.4 | 50.9 | 16.7 | -29.7 | out of reach, pending |
| `bias_margin`: every bias and amplifier MOS | at least 50 | 63.7 | 52.1 | 53.5 | 57.4 | 56.5 | met |
| `output_window`: output PMOS at code 255 | at least 50 | 207 | 89.1 | 108 | 350 | 83.6 | met |
| `switch_overlap`: larger gate overdrive of a switching pair | at least 0 | 32.2 | 26.3 | 26.7 | 48.3 | 53.3 | met |
| `carry_excursion`: wrong-way move on 127 to 128 (LSB) | at most 0.5 | 0.017 | 0.123 | 0.168 | 0.021 | 0.009 | met |
| `settling_with_skew`: binary selects 0.3 ns early or late (ns) | at most 500 | 51.1 | 50.5 | 44.8 | 54.8 | 60.5 | met |
| `switch_overlap_with_skew` | at least 0 | 29.7 | 24.5 | 26.9 | 45.8 | 50.9 | met |
| `carry_excursion_with_skew` (LSB) | at most 0.5 | 0.019 | 0.199 | 0.251 | 0.021 | 0.014 | met |
| `reference_phase_margin` (deg) | at least 45 | 63.8 | 69.6 | 81.7 | 55.5 | 57.4 | met |

| At 1.08 V and 105 C | Limit | ss, rppd high | ss, rppd low | ff, rppd low | Status |
|---|---|---|---|---|---|
| DNL magnitude (LSB) | at most 0.5 | 0.0067 | 0.0040 | 0.0037 | met |
| INL magnitude (LSB) | at most 1 | 0.0063 | 0.0046 | 0.0045 | met |
| Cell margin (mV) | at least 50 | -10.4 | 23.6 | 16.9 | out of reach, pending |
| Bias and amplifier margin (mV) | at least 50 | 51.9 | 55.9 | 55.9 | met |
| Output window (mV) | at least 50 | 63.7 | 91.4 | 110.8 | met |
| Reference loop phase margin (deg) | at least 45 | 62.0 | 63.1 | 55.5 | met |

The cell margin rows stand in `signoff/pending` as out of reach, with five recorded attempts
(`out_of_reach` in `signoff/shim.toml`). vout at code 255 now sits at a level referred to vss,
set so that the output window keeps 50 mV at 1.08 V on slow devices at 105 C. At 105 C vref is
therefore the same at 1.32 V as at 1.08 V, and the three cell devices share what the window
leaves: at 1.08 V with rppd high they need about 40 mV more than the supply with 50 mV each, and
the top of the span is about 25 mV lower on fast devices than on slow ones. The landed design
before this one reached 59.0 mV at ff_hot and 18.2 mV at ff_hot_low_supply_high_res with a
low-supply clamp that pulled vref with vdd, which gave -5 dB of supply rejection there. No
linearity figure suffers at these points (DNL 0.0067 LSB or less).

| Bias level (mV), same run | tt | ss_cold | ss_cold_low_res | ff_hot | ff, 1.08 V, 105 C, rppd high |
|---|---|---|---|---|---|
| vref | 590 | 586 | 623 | 564 | 533 |
| vdrv | 756 | 824 | 806 | 669 | 688 |
| vdd - vdrv | 444 | 256 | 274 | 651 | 392 |
| LSB | 1.138 | 1.236 | 1.017 | 1.045 | 1.271 |

The amplifier's loop gain at low frequency is 80.8, 77.5, 78.4, 77.7 and 73.4 dB and its
unity-gain frequency 5.0, 5.0, 5.5, 4.8 and 3.7 MHz at tt, ss_cold, ss_cold_low_res, ff_hot and
ff_hot_low_supply_high_res (loop bench, worst of codes 0, 128 and 255). The idle supply current
after power-up from 0 V is 0.62 to 0.65 mA (startup bench, codes 0, 170 and 255).

The reference loop has its own bench (`bias_loops`). Its loop gain is the return ratio between
the iref pin and the unit gate, -z12 z21 / (z11 z22), from AC test currents into the flattened
inner nodes, so the cell needs no break. The pin's 8.4 pF makes the pin the dominant pole.

![DNL and INL of 40 Monte Carlo samples](doc/linearity_monte_carlo.png)

DNL and INL of the 40 Monte Carlo samples at ss_cold, array and steering row extracted, from
the same run. The red line is the specification's -0.9 LSB.

![The 127 to 128 update at each corner](doc/settling.png)

The 127 to 128 update through the logic at tt, ss_cold and ff_hot, array and steering row
extracted, from the same run, in LSB from the output at the end of the clock period. The grey
band is the 0.5 LSB of the settling row. The slow swing of a few mV that followed the large
255 to 127 update in the design before this one came from the reference follower, kicked through
the amplifier's bias line. The amplifier now has a bias line of its own, and the recovery row
above judges what is left 1 us after a full-scale update.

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
| `error_lsb`, model minus transistors (LSB) | 0.0085 | 0.0049 | 0.0044 | 0.0184 | 0.0220 |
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
2026-12-20 (schematic with the array extracted), with the bias generator before the one referred
to vss; it was not run again.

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

`signoff/shim.toml` simulates the row as its extraction, so every figure of the results above
comes with the array and the steering row extracted. The loaded binary lines draw more charge
from vdrv at the carry than the schematic row with its 12 fF estimates did, so the carry
excursion (0.168 LSB at ss_cold_low_res, 0.251 LSB with skew) and the settling time grew, within
their limits. `signoff run signoff/shim_steer.toml` in the same `.ci/run` passed again.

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

Time of each run in `signoff run signoff/shim.toml` from `.ci/run` in a fresh clone of commit
e7233b6 on 2026-12-21, on this machine (8 cores, nothing else running), one ngspice thread a
run, with the array and the steering row extracted, from the run folders' file times.

| Bench | Analysis | Runs | Time a run |
|---|---|---|---|
| linearity | operating point and a 256 us transient staircase | 48 | 131 s on average, 230 s at most |
| settling | 4.5 us transient through the logic | 15 | 30 s |
| function | 28.5 us transient through the logic | 5 | 140 s |
| loop | two AC sweeps at each of three codes | 5 | 19 s |
| supply | 4 us transient | 1 | 9 s |
| startup | three operating points and three 20 us power-ups | 5 | 46 s |
| bias_loops | an operating point and two AC sweeps | 8 | 6 s |
| psrr | an operating point and a 1 kHz AC at each end code | 8 | 9 s |
| span | operating points at codes 0 and 255 | 41 | 7 s |
| recovery | 14 us transient with the selects from a code level | 5 | 12 s |
| model | four block runs, a 32 us transistor ramp and two Icarus runs | 5 | 39 s |
| logic | block runs at tt and two Icarus testbenches | 1 | 16 s |
| flow | the stock OpenROAD flow from Verilog to GDS, two cores | 1 | 75 s |

That `.ci/run`, with `../shared` beside the clone and an empty HOME, took 1461 s (24.4 min):
`make check` 1460 s, of which `signoff run signoff/shim.toml` spent 1148 s on its rows and 120 s
on the three planted faults, and the array's two configurations and the steering row's about
3 min. The earlier fresh clone of commit a50e214 took 2300 s. What changed:

- The linearity deck takes its settled levels with looser time-step control (chgtol 1e-12), which
  moved no level by more than 0.0006 LSB (see the guide Time step of the linearity bench). KLU
  saved another third, but failed the operating point of 3 of the 40 Monte Carlo samples, so the
  deck keeps ngspice's sparse solver.
- The swapped-driver fault targets `carry_excursion` of the 4.5 us settling bench instead of the
  function bench. The patched copy misses it by 35.7 to 36.0 LSB against 0.5 at all five corners
  (`signoff sim signoff/shim.toml settling` on a patched copy on 2026-12-20).
- The function sequence grew from 21 to 28 updates for the jump-then-step patterns, and the new
  rows add 54 short runs (psrr, span with its 40 samples, recovery), about 10 CPU-min in all.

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
