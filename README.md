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
(1.0 kohm at tt) turns it into vout above vref. Every unselected cell dumps into vout, so the
output stage carries the same current at every code.

```
 clk 1 MHz, code[7:0], rst_n  (from the chip, through their source impedance)
        |
 shim_logic (SystemVerilog): decode, register on the rising clock edge
        |  t1..t15 thermometer, b0..b3 binary
 shim_driver x19: reduced-swing drive from vdrv, both switches on through every crossing
        |  sp, sn
 shim_switch x19: 1 um NMOS pair, cell current to vg or to vout
        |
 shim_array: 255 units under cascodes, 15 x 16 + 8 + 4 + 2 + 1
        ^ vbn, vbc
 shim_bias <- iref 10 uA: reference cascode, vbc, vbamp, vref, vdrv
        |
 shim_amp: vg held at vref, vout = vref + I(vg) x Rf, into 10 pF
```

## Results

Figures from `signoff run signoff/shim.toml` on 2026-12-19, all from the schematic (the array
is not drawn yet) with estimated wire loads. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C,
worst-case passives), ff_hot (1.32 V, 105 C, best-case passives). The Monte Carlo row uses 40
fixed-seed samples of the kit's mismatch models.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Monotonic, share of 40 Monte Carlo runs | at least 0.95 | | 1.00 | | met |
| DNL magnitude, nominal (LSB) | at most 0.5 | 0.0002 | 0.0003 | 0.0002 | met |
| INL magnitude, nominal (LSB) | at most 1 | 0.0012 | 0.0027 | 0.0007 | met |
| Span (mV) | at least 250 | | 278.6 | | met |
| 127 to 128 settling to 0.5 LSB (ns) | at most 500 | 50.5 | 48.2 | 54.2 | met |
| Loop phase margin into 10 pF (deg) | at least 55 | 70.7 | 75.0 | 66.1 | met |
| Power-up to 0.5 LSB (us) | at most 20 | 5.22 | 5.26 | 5.21 | met |
| Supply current (mA) | at most 0.9 | 0.436 | | | met |
| Wrong steps through the logic | 0 | 0 | 0 | 0 | met |
| Array window, stack margin at code 255 (mV) | at least 50 (design) | 178 | 262 | 96 | met |
| Output window, output PMOS margin at code 255 (mV) | at least 50 (design) | 248 | 121 | 339 | met |
| Model agreement, model search, logic bench, reset test, flow slack and violations | | | | | not built, pending |

The stretch rows (DNL 0.25 LSB, INL 0.5 LSB) are met on nominal devices by the same figures.
In the 40 Monte Carlo samples at ss_cold the most negative DNL was -0.57 LSB, the largest DNL
magnitude 0.62 LSB and the largest INL magnitude 0.98 LSB. No row of the specification applies
these two limits under mismatch, and they are recorded here for the model and the layout work.

The same run printed, for the first unary cell, these margins above saturation
(Vds - Vdsat) and bias levels. They are the same at codes 0 and 255 to within 0.1 mV.

| Figure (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref | 553 | 563 | 561 |
| vdrv | 763 | 873 | 651 |
| vdd - vdrv | 437 | 207 | 669 |
| Unit margin | 66 | 85 | 44 |
| Cascode margin | 90 | 142 | 34 |
| Switch margin | 22 | 35 | 17 |
| Output PMOS margin at code 255 | 248 | 121 | 339 |
| LSB | 1.010 | 1.093 | 0.980 |

The specification allows 1.08 V at 105 C, which none of its corners combines. The design's
own rows hold the linearity bench there on slow and fast devices (`make hot-supply`, schematic,
2026-12-19):

| Figure | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | Limit |
|---|---|---|---|
| DNL magnitude (LSB) | 0.0010 | 0.0003 | at most 0.5 |
| INL magnitude (LSB) | 0.013 | 0.003 | at most 1 |
| Array window (mV) | 142 | 76 | at least 50 |
| Output window (mV) | 15.8 | 120 | at least 50, not met |
| vref (mV) | 605 | 541 | |

The output window on slow devices is not met and stands in `signoff/pending`, with its analysis
in the design note on the output window at 1.08 V and 105 C.

The amplifier's loop gain at low frequency is 76.7, 73.9 and 76.0 dB and its unity-gain
frequency 7.4, 6.8 and 7.9 MHz at tt, ss_cold and ff_hot (loop bench, worst of codes 0, 128 and
255).

![DNL and INL of 40 Monte Carlo samples](doc/linearity_monte_carlo.png)

DNL and INL of the 40 Monte Carlo samples at ss_cold, schematic, from the same run. The red line
is the specification's -0.9 LSB.

![The 127 to 128 update at each corner](doc/settling.png)

The 127 to 128 update through the logic at each corner, schematic, from the same run, in LSB
from the settled output. The grey band is the 0.5 LSB of the settling row. The carry kicks the
output to about 1.4 LSB above its final value and then to about 0.75 LSB below its starting
level, within 20 ns of the edge, before the loop settles it. The search reads settled outputs only, once a microsecond.

`make plots` redraws both from the last `signoff run` with `doc/plots.py` (it needs matplotlib).

## Using it

You need the `signoff` command, which is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. While the parts in `signoff/pending` are missing, a run ends
SIGNOFF OPEN and prints them. You also need ngspice 45, Icarus Verilog with d_cosim support in
ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with pytest.

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the whole DAC at tt through it (settling and function benches) |
| `make check` | what CI runs: builds, runs the tests of the measurement code and `signoff run` on each configuration in `signoff/` |
| `make hot-supply` | linearity at 1.08 V and 105 C, slow and fast process |
| `make reltol-check` | settling at tt with reltol 1e-5 instead of 1e-4 |

`.ci/run` installs what is missing, runs `make check` and prints `signoff/pending`.

### Bench times

Measured on this machine (8 cores), one ngspice thread a run, with `signoff sim` at one corner.

| Bench | Analysis | Time a run |
|---|---|---|
| linearity | 256 us transient staircase | 83 to 91 s |
| settling | 4.5 us transient through the logic | 10 s |
| function | 21.5 us transient through the logic | 40 s |
| loop | two AC sweeps at each of three codes | 6 s |
| supply | 4 us transient | 4 s |
| startup | three operating points and a 20 us transient | 7 s |

`.ci/run` in a fresh clone took 10 min 24 s and 14 min 39 s of wall time in two runs of the
same circuit (75 and 106 min of CPU time), almost all of it in `signoff run
signoff/shim.toml`, and most of that in the 40 Monte Carlo runs of the linearity bench. The
planted fault reruns the function bench at three corners in 47 to 61 s.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `shim_core` and `shim_dac` are the levels above the leaf blocks |
| `rtl/` | the decoder and update register |
| `bench/` | ngspice decks, the co-simulation wrapper of the logic, the generator of code stimulus and the measurement scripts |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the planted faults |
| `doc/` | the design review and notes on design failures |
