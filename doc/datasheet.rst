SHIM datasheet
==============

SHIM is an 8-bit segmented current-steering DAC in IHP SG13G2 that sets the tuning voltage of
a gyroscope's mode-matching search. The search steps the code and watches the zero-rate output
fall towards its minimum, so the one promise of this IP is that every code step moves the output
the right way, at every corner and under mismatch. It runs from one supply of 1.08 to 1.32 V
over -40 to 105 C, takes a 10 uA reference current and a 1 MHz update clock, and drives a
10 pF load.

The four upper bits of the code turn on up to fifteen unary cells of 16 units through a
thermometer decode, and the four lower bits turn on binary cells of 8, 4, 2 and 1 units. At each
upper-bit carry one 16-unit cell is added while 15 units are switched off, so a few percent of
mismatch moves that step by a fraction of an LSB instead of reversing it. The selected current is
sunk from the virtual ground vg of a two-stage Miller amplifier, and its rppd feedback resistor
Rf turns it into vout above the reference level vref. Every cell that is not selected dumps its
current into vout, so the output stage carries the same current at every code.

Block diagram
-------------

::

    clk, rst_n, code[7:0]
          |
    shim_logic        decode and register on the rising clock edge (SystemVerilog)
          |  t1..t15 thermometer, b0..b3 binary
    shim_driver x19   cross-coupled gates on vdrv
          |  sp, sn
    shim_switch x19   0.5/1 um NMOS pair: cell current to vg or to vout
          |  c1..c15, cb0..cb3
    shim_array        255 units under cascodes, common centroid
          ^  vbn, vbc
    shim_bias  <----- iref 10 uA: reference, ptat levels for vref, vbc and vdrv, low-supply clamp
          |  vref, vdrv, vbamp
    shim_amp          vg held at vref, Rf from vout to vg, vout = vref + I(vg) x Rf
          |
    vout -----------> 10 pF

The analog top is ``shim_dac`` (``cells/shim_dac.spice``), and the logic is ``shim_logic``
(``rtl/shim_logic.sv``). You place both and connect the selects of the logic to the select
inputs of ``shim_dac``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Description
   * - vdd
     - shim_dac
     - supply
     - 1.08 to 1.32 V, one supply for the whole IP
   * - vss
     - shim_dac
     - ground
     -
   * - iref
     - shim_dac
     - input
     - 10 uA sourced into the pin, which sits at 0.5 to 0.9 V
   * - t1 ... t15, b0 ... b3
     - shim_dac
     - input
     - cell selects at full swing from the logic's registers
   * - vout
     - shim_dac
     - output
     - tuning voltage, vref plus the span times code / 255, into 10 pF
   * - clk
     - shim_logic
     - input
     - update clock, 1 MHz, rising edge
   * - rst_n
     - shim_logic
     - input
     - asynchronous reset, active low, turns every cell off
   * - code[7:0]
     - shim_logic
     - input
     - binary code, stable around the rising clock edge
   * - therm[14:0]
     - shim_logic
     - output
     - therm[i] drives t(i+1) and is 1 when code[7:4] > i
   * - bin[3:0]
     - shim_logic
     - output
     - bin[k] drives bk, code[3:0] registered

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Reference current into iref
     -
     - 10 uA
     -
   * - Reference source impedance
     - 10 Mohm in parallel with 1 pF or higher
     -
     -
   * - Update clock
     -
     - 1 MHz
     -
   * - Load on vout
     -
     - 10 pF
     -

The reference current sets every cell current, so the span and the LSB scale with it, while
monotonicity does not depend on it. You need a source on vdd that sources 10 uA into iref with an
output impedance of 10 Mohm or more and stays in regulation with the pin at 0.9 V. The benches
model it as 10 uA in parallel with 10 Mohm and 1 pF, and the power-up bench feeds it through a
PMOS mirror on vdd, so that iref rises with the supply as a chip's reference would. With such a
source the IP starts from a dead supply without a start-up pin.

Results
-------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, rppd high), ss_cold_low_res
(1.08 V, -40 C, rppd low), ff_hot (1.32 V, 105 C, rppd low) and ff at 1.08 V, 105 C with rppd
high, where the array's stack has the least room. The table's figures come from
``signoff run signoff/shim.toml`` on 2026-12-20 at commit 6a3b649, in which the bias, amplifier, drivers and switches are schematics and the current-cell array is
its drawn extraction; the column "From" says what was simulated. The supply current at corners
other than tt is the idle current after power-up at code 255 (startup bench). The span row
binds at the slow corners only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_cold_low_res
     - ff_hot
     - ff, 1.08 V, 105 C, rppd high
     - From
   * - Monotonic, share of 40 Monte Carlo runs
     - at least 0.95
     -
     - 1.00
     -
     -
     -
     - schematic, array extracted
   * - DNL magnitude (LSB)
     - at most 0.5
     - 0.0035
     - 0.0011
     - 0.0001
     - 0.0114
     - 0.0085
     - schematic, array extracted
   * - INL magnitude, end-point (LSB)
     - at most 1
     - 0.0037
     - 0.0011
     - 0.0005
     - 0.0117
     - 0.0074
     - schematic, array extracted
   * - Span (mV)
     - at least 250
     - 284.2
     - 307.8
     - 253.1
     - 262.0
     - 317.9
     - schematic, array extracted
   * - LSB (mV)
     -
     - 1.115
     - 1.207
     - 0.992
     - 1.027
     - 1.247
     - schematic, array extracted
   * - vref, the code 0 level (mV)
     -
     - 615
     - 551
     - 509
     - 679
     - 563
     - schematic, array extracted
   * - 127 to 128 settling to 0.5 LSB (ns)
     - at most 500
     - 49.1
     - 49.5
     - 47.2
     - 73.0
     - 52.1
     - schematic, array extracted
   * - Loop phase margin into 10 pF (deg)
     - at least 55
     - 78.4
     - 81.3
     - 80.2
     - 75.2
     - 78.3
     - schematic, array extracted
   * - Loop unity-gain frequency (MHz)
     -
     - 4.9
     - 4.8
     - 5.1
     - 4.8
     - 3.9
     - schematic, array extracted
   * - Power-up to 0.5 LSB (us)
     - at most 20
     - 5.23
     - 5.52
     - 5.62
     - 5.53
     - 5.64
     - schematic, array extracted
   * - Supply current (mA)
     - at most 0.9 at tt
     - 0.524
     - 0.497
     - 0.508
     - 0.584
     - 0.520
     - schematic, array extracted
   * - Wrong steps through the logic
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, array extracted, logic in Icarus
   * - Model minus transistors, ramp 112 to 143 (LSB)
     - at most 0.25
     - 0.0057
     - 0.0030
     - 0.0025
     - 0.0272
     - 0.0064
     - model against the schematic
   * - Wrong steps of the model on the search
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model

At 1.08 V and 105 C, which the operating range allows but none of these corners combines, the
same run gives DNL 0.0075 LSB or less, INL 0.0067 LSB or less and an output swing of 54 mV or
more above the output device's saturation on slow devices with rppd high, 97 mV or more
elsewhere.

The output noise at code 128 is an estimate from ngspice's .noise on the held code, because
ngspice has no periodic noise analysis. It includes the benches' 10 Mohm reference source
resistance. At tt it is 1.30 uV per root hertz at 1 kHz and 229 nV per root hertz at 100 kHz,
and 107 uV rms from 1 Hz to 1 kHz, 151 uV rms to 100 kHz (``make noise`` on 2026-12-20, schematic
with the array extracted). At 1 kHz the flicker noise of the bias PMOS mirror xpb and of the
reference unit xref dominates. The other corners give 1.15 to 1.30 uV per root hertz at 1 kHz
and 133 to 151 uV rms to 100 kHz (same command, ss_cold, ss_cold_low_res and ff_hot). The contributors were read from ngspice's
noise summary at 1 kHz in a rerun of the tt deck.

Monte Carlo at the slow cold corner
-----------------------------------

Mismatch was simulated with the kit's statistical models, 40 fixed-seed samples at ss_cold,
array extracted (same run). Every sample is monotonic: no DNL reaches -0.9 LSB.

.. list-table::
   :header-rows: 1

   * - Figure over 40 samples
     - Mean
     - Standard deviation
     - Worst
   * - Most negative DNL (LSB)
     - -0.27
     - 0.12
     - -0.68
   * - Largest INL magnitude (LSB)
     - 0.53
     - 0.18
     - 1.08

.. image:: linearity_monte_carlo.png

The red line is the -0.9 LSB below which a step would reverse.

Transfer curve, DNL and INL
---------------------------

.. image:: transfer.png

.. image:: dnl_inl.png

Nominal devices, array extracted, same run. vout rises from vref at code 0 by the span at code
255, and DNL and INL stay within 0.012 LSB at every corner. The small sawtooth of the DNL
repeats every 16 codes.

The 127 to 128 update
---------------------

.. image:: settling.png

The 127 to 128 update through the logic at tt, ss_cold and ff_hot, array extracted, same run,
in LSB from the output at the end of the clock period. The grey band is the 0.5 LSB within which
the output is settled 47 to 73 ns after the clock edge. The output never moves more than 0.06 LSB
the wrong way on this carry (0.15 LSB with the binary selects 0.3 ns early). After a large
step, vout swings slowly by a few mV for about a microsecond, set by the bias generator's
reference follower loop (51.9 deg of phase margin at tt). If you read vout less than a
microsecond after a step of many codes, allow for it.

Loop gain
---------

.. image:: loop.png

The output amplifier's loop gain at code 128 into 10 pF, same run. The low-frequency loop gain
is 72 to 82 dB, the unity-gain frequency 3.9 to 5.1 MHz and the phase margin 75.2 deg or more
(worst of codes 0, 128 and 255) at every corner. The bias generator's own loops have 47.5 deg
(reference follower) and 59.1 deg (low-supply clamp, active only at 1.08 V and 105 C) or more.

Power-up
--------

.. image:: startup.png

The supply ramps from 0 V to its corner value in 5 us with code 170 held and iref fed from a
PMOS mirror on vdd, array extracted, same run. vout is within 0.5 LSB of its settled level 5.2
to 5.6 us after the ramp starts at every corner, for codes 0, 170 and 255. No start-up circuit
or enable is needed.

The drawn array
---------------

.. image:: shim_array.png

The current-cell array is drawn in Magic from the kit's device generators
(``layout/shim_array.tcl``). Unary cell ck takes column (row + k) mod 16 of every row of a 16 by
16 grid, so it has one unit in each row and each column and a linear gradient cancels inside
it. The binary cells sit on the diagonal in pairs mirrored about the centre, inside a ring of
dummy units, with a substrate tap under every row. The array measures 95.8 um by 130.8 um.

``signoff run signoff/shim_array.toml`` on 2026-12-20 found no DRC violation in the kit's
KLayout deck, an LVS match, and 2056 fF of wiring. Each unary cell's current lies within about
5e-11 LSB of 16 mean units on the merged extraction, and within 5.5e-4 LSB on Magic's flat extraction
with wire resistance. A linear threshold gradient of 1 mV from one edge of the array to the other
gives an INL of 0.0007 LSB in x or y for this placement, against 0.60 LSB in y for a plain
row-by-row placement of the same cells (model, ``make gradient`` on 2026-12-20).

Using the model
---------------

``model/shim_dac_model.sv`` is a real-number model of the whole DAC for your chip-level
simulations. ``shim_dac_model`` has the logic's ports and a real output, so you can put it where
``shim_logic`` and ``shim_dac`` sit together:

.. code-block:: systemverilog

    shim_dac_model tuning_dac (.clk(clk), .rst_n(rst_n), .code(code), .vout(vtune));

The model registers the selects on the rising clock edge as the logic does, sums the selected
cell currents and gives

    vout = vref + vos + rf x I

with the output stepping through the loop as two poles set by the loop's unity-gain frequency
and phase margin. The timescale is 1 ns / 1 ps. The model reads its parameters at time 0 from
a text file of names and values, ``shim_model_params.txt`` in the working folder by default or
the file given by ``+shim_params=FILE``:

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - vref
     - V
     - reference level at the amplifier's input
   * - vos
     - V
     - amplifier offset with no cell current
   * - rf
     - ohm
     - feedback resistor less the loop's own gain error
   * - unity_hz, phase_margin_deg
     - Hz, deg
     - loop gain at code 128
   * - gm_id
     - 1/V
     - gm/Id of the array's units, for gradients
   * - i_t1 ... i_t15, i_b0 ... i_b3
     - A
     - the current that each select adds

The model bench writes this file for a corner from block runs of the transistors
(``signoff sim signoff/shim.toml model --corner CORNER`` leaves it in the run folder as
``shim_model_params.txt``). A missing file, an unknown name or a missing value stops the
simulation with ``$fatal``. To see the effect of a threshold gradient, give the placement map
(``+shim_placement=FILE``, lines of row, column and select index, which ``model/gradient_inl.py``
builds from the drawn map and the core's wiring) with ``+gradient_x_mv`` and ``+gradient_y_mv``, in mV from one edge of the
array to the other.

On the 32-code ramp 112 to 143 across the mid-scale carry the model lies within 0.027 LSB of
the transistors at every corner, and it makes no wrong step on the search sequence (same run):

.. image:: model_ramp.png

Parameters from one corner describe that corner only. For a chip-level run at several corners,
make a parameter file at each.

Using the logic
---------------

``rtl/shim_logic.sv`` is synthesisable SystemVerilog: a thermometer decode of code[7:4] and
a register of every select on the rising clock edge, with an asynchronous active-low reset that
turns every cell off. Keep the selects' wires to ``shim_dac`` short and equal: each select
drives one driver gate, and the settling rows were run with the binary selects 0.3 ns early and
late against the thermometer selects.

In the same run the logic passed its own search testbench (180 checks, none failed) and its
reset test in Icarus (no output unknown after reset with every input unknown). Through the
kit's stock OpenROAD flow (``make flow``), with the slow and fast libraries and every delay
derated by 5 %, the worst setup slack is 797.8 ns and the worst hold slack 0.152 ns at 1 MHz,
with no routing or DRC violation. The design has 19 registers on a 160 um by 160 um die.

Limits of this release
----------------------

- At 1.08 V and 105 C the array's cells stand 18 to 29 mV out of triode, below the 50 mV that
  the design's own margin rows ask for. The supply cannot hold the cell stack and the output
  swing there with 50 mV each once rppd is at its high end. No linearity or step figure suffers
  at those points.
- Under mismatch one of 40 samples at ss_cold has a DNL of -0.68 LSB and one an INL of
  1.08 LSB. Both are monotonic.
- The bias generator has no drawn layout. Its low-supply clamp loses phase margin with added
  capacitance on its internal nodes (about 1 pF brings it to a few degrees), so keep those nodes short
  when you draw it.
- Only the current-cell array is drawn. The other blocks were simulated as schematics with
  estimated wire loads.
- Noise figures are estimates from .noise on a held code.
