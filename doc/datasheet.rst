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

Every level inside the IP is referred to vss, so with a cascoded reference source like that of
the supply rejection bench (116 Mohm or more) vout rejects the supply by 50 dB or more.
A 10 Mohm source, the least that the operating conditions allow, adds the share given under
Operating conditions and leaves less than 50 dB at tt and at every point run at 105 C (the
supply rejection bench with that source in place of the cascoded one, run outside CI at commit
0c82a17 on 2026-12-21, schematic with the array and the steering row extracted). vout at
code 255 is held at about 0.88 V at every corner of this datasheet, with rppd at either end;
these corners move the thin- and thick-oxide devices alike. The level is set by a thick-oxide
against a thin-oxide device, so a skew between the two oxide families, which the kit corners
independently, moves it. No run of this datasheet skews them, so the size of that shift is not
given here. vref is the level less a replica of the span, so the output keeps its swing at
1.08 V whatever the sheet resistance.

Block diagram
-------------

::

    clk, rst_n, code[7:0]
          |
    shim_logic        decode and register on the rising clock edge (SystemVerilog)
          |  t1..t15 thermometer, b0..b3 binary
    shim_steer        19 drivers (cross-coupled gates on vdrv) and 19 switch pairs
          |           (0.5/1 um NMOS): cell current to vg or to vout, drawn as one row
          |  c1..c15, cb0..cb3
    shim_array        255 units under cascodes, common centroid
          ^  vbn, vbc
    shim_bias  <----- iref 10 uA: reference loop, levels referred to vss for vref, vbc and vdrv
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
     - 10 uA sourced into the pin, which the IP holds at 0.44 to 0.66 V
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
   * - Reference source output impedance
     - 10 Mohm
     -
     -
   * - Room that the reference source needs below vdd
     -
     -
     - 0.35 V
   * - Coupling from a switching line onto the iref route
     -
     -
     - 1 fF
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
output impedance of 10 Mohm or more and stays in regulation with the pin 0.35 V below vdd. A
low-voltage cascoded PMOS mirror does this: the IP holds the pin at 0.44 to 0.66 V, which leaves
such a source 0.42 V or more at every corner. The source's output impedance also sets part of the
supply rejection at code 255: with 10 Mohm a 1 V supply change moves iref by 0.1 uA, which moves
vout at code 255 by about 3 mV. The benches of the supply rejection, the span and the recovery
feed iref from such a mirror on the DAC's own vdd (116 Mohm or more at the corners), the other
benches model it as 10 uA in parallel with 10 Mohm and 1 pF, and the power-up bench feeds it
through a PMOS mirror on vdd. With such a source the IP starts from a dead supply without a
start-up pin.

The pin carries about 8.5 pF inside the IP, so 1 fF from a select's edge moves it by about 0.14 mV,
and the reference loop takes the unit gate back within a microsecond. Route iref between two vss lines, away from the selects and the clock. The recovery
figures below hold with 1 fF from a switching select onto the pin, so keep the coupling of your
route from any switching line to 1 fF or less.

Results
-------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, rppd high), ss_cold_low_res
(1.08 V, -40 C, rppd low), ff_hot (1.32 V, 105 C, rppd low) and ff at 1.08 V, 105 C with rppd
high, where the array's stack has the least room. The table's figures come from
``signoff run signoff/shim.toml``, run by ``.ci/run`` in a fresh clone of commit e7233b6 on
2026-12-21, in which the bias generator and the amplifier are schematics and the current-cell
array and the steering row are their drawn extractions; the column "From" says what was
simulated. The supply current at corners other than tt is the idle current after power-up at
code 255 (startup bench). The span row binds at the slow corners only. The supply rejection is
the worse of codes 0 and 255, and the update of the last row the worse of 0 to 254 and 255 to 1.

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
     - schematic, array and row extracted
   * - DNL magnitude (LSB)
     - at most 0.5
     - 0.0038
     - 0.0060
     - 0.0026
     - 0.0035
     - 0.0046
     - schematic, array and row extracted
   * - INL magnitude, end-point (LSB)
     - at most 1
     - 0.0037
     - 0.0064
     - 0.0022
     - 0.0049
     - 0.0042
     - schematic, array and row extracted
   * - Span (mV)
     - at least 250
     - 290.3
     - 315.2
     - 259.5
     - 266.6
     - 324.1
     - schematic, array and row extracted
   * - LSB (mV)
     -
     - 1.138
     - 1.236
     - 1.017
     - 1.045
     - 1.271
     - schematic, array and row extracted
   * - vref, the code 0 level (mV)
     -
     - 590
     - 586
     - 623
     - 564
     - 533
     - schematic, array and row extracted
   * - 127 to 128 settling to 0.5 LSB (ns)
     - at most 500
     - 49.1
     - 48.9
     - 42.9
     - 52.6
     - 57.8
     - schematic, array and row extracted
   * - Loop phase margin into 10 pF (deg)
     - at least 55
     - 77.7
     - 80.6
     - 79.4
     - 74.5
     - 78.2
     - schematic, array and row extracted
   * - Loop unity-gain frequency (MHz)
     -
     - 5.0
     - 5.0
     - 5.5
     - 4.8
     - 3.7
     - schematic, array and row extracted
   * - Power-up to 0.5 LSB (us)
     - at most 20
     - 5.18
     - 5.44
     - 5.28
     - 5.18
     - 5.21
     - schematic, array and row extracted
   * - Supply current (mA)
     - at most 0.9 at tt
     - 0.622
     - 0.634
     - 0.654
     - 0.649
     - 0.626
     - schematic, array and row extracted
   * - Supply rejection, vout/vdd at 1 kHz (dB)
     -
     - -52.8
     - -57.8
     - -54.4
     - -52.4
     - -53.0
     - schematic, array and row extracted, iref from a cascoded source
   * - Room below vdd at the iref pin (mV)
     -
     - 632
     - 420
     - 422
     - 883
     - 635
     - schematic, array and row extracted, iref from a cascoded source
   * - vout 1 us after a full-scale update, from its settled level (LSB)
     -
     - 0.015
     - 0.023
     - 0.012
     - 0.014
     - 0.017
     - schematic, array and row extracted, iref from a cascoded source
   * - Wrong steps through the logic
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, array and row extracted, logic in Icarus
   * - Model minus transistors, ramp 112 to 143 (LSB)
     - at most 0.25
     - 0.0085
     - 0.0049
     - 0.0044
     - 0.0184
     - 0.0220
     - model against the transistors
   * - Wrong steps of the model on the search
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model

At 1.08 V and 105 C, which the operating range allows but none of these corners combines, the
same run gives DNL 0.0067 LSB or less, INL 0.0063 LSB or less, an output swing of 63.7 mV or
more above the output device's saturation, a supply rejection of -50.0 dB or better (cascoded
source) and 527 mV or more of room at the iref pin, on slow devices with rppd at both ends and
fast devices with rppd low.

Over 40 Monte Carlo samples at ss_cold_low_res, with iref from the cascoded source, the span lies
between 255.7 and 269.9 mV, with a mean of 263.2 mV and a standard deviation of 3.2 mV (same run).

The output noise at code 128 is an estimate from ngspice's .noise on the held code, because
ngspice has no periodic noise analysis. It includes the benches' 10 Mohm reference source
resistance. At tt it is 1.26 uV per root hertz at 1 kHz and 225 nV per root hertz at 100 kHz,
and 104 uV rms from 1 Hz to 1 kHz, 146 uV rms to 100 kHz (``make noise`` on 2026-12-21 at commit
e7233b6, schematic with the array and the steering row extracted). The other corners give 1.07
to 1.40 uV per root hertz at 1 kHz and 125 to 160 uV rms to 100 kHz (same command, ss_cold,
ss_cold_low_res and ff_hot). The contributors were not read again for this bias generator.

Monte Carlo at the slow cold corner
-----------------------------------

Mismatch was simulated with the kit's statistical models, 40 fixed-seed samples at ss_cold,
array and steering row extracted (same run). Every sample is monotonic: no DNL reaches
-0.9 LSB.

.. list-table::
   :header-rows: 1

   * - Figure over 40 samples
     - Mean
     - Standard deviation
     - Worst
   * - Most negative DNL (LSB)
     - -0.26
     - 0.12
     - -0.50
   * - Largest INL magnitude (LSB)
     - 0.54
     - 0.16
     - 0.94

.. image:: linearity_monte_carlo.png

The red line is the -0.9 LSB below which a step would reverse.

Transfer curve, DNL and INL
---------------------------

.. image:: transfer.png

.. image:: dnl_inl.png

Nominal devices, array and steering row extracted, same run. vout rises from vref at code 0 by
the span at code 255, and DNL and INL stay within 0.007 LSB at every corner. The small sawtooth of the DNL
repeats every 16 codes.

The 127 to 128 update
---------------------

.. image:: settling.png

The 127 to 128 update through the logic at tt, ss_cold and ff_hot, array and steering row
extracted, same run, in LSB from the output at the end of the clock period. The grey band is the
0.5 LSB within which the output is settled 43 to 58 ns after the clock edge. The output never
moves more than 0.17 LSB the wrong way on this carry (0.25 LSB with the binary selects 0.3 ns
early). 1 us after a full-scale update (0 to 254 or 255 to 1) vout is within 0.023 LSB of its
settled level at every corner, so a one-code step read a microsecond after a jump moves the right
way.

Loop gain
---------

.. image:: loop.png

The output amplifier's loop gain at code 128 into 10 pF, same run. The low-frequency loop gain
is 73 to 81 dB, the unity-gain frequency 3.7 to 5.5 MHz and the phase margin 74.5 deg or more
(worst of codes 0, 128 and 255) at every corner. The bias generator's reference loop, which holds
the iref pin, has 55.5 deg or more at every corner and at 1.08 V and 105 C.

Power-up
--------

.. image:: startup.png

The supply ramps from 0 V to its corner value in 5 us with code 170 held and iref fed from a
PMOS mirror on vdd, array and steering row extracted, same run. vout is within 0.5 LSB of its
settled level 5.2 to 5.4 us after the ramp starts at every corner, for codes 0, 170 and 255. The
bias generator has a start-up device of its own, so no start-up pin or enable is needed.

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
row-by-row placement of the same cells (model, ``make gradient`` on 2026-12-20, with the bias
generator before the one referred to vss).

The drawn steering row
----------------------

.. image:: shim_steer.png

The 19 drivers and switch pairs are drawn as one row below the array (``layout/shim_steer.tcl``),
one 5.0 um column for each cell line, so the array's drains and the row's cell lines join by
abutment. Each binary select line carries dummy switch fingers that load it like a unary line.
The row measures 99.0 um by 53.3 um. ``signoff run signoff/shim_steer.toml`` in the same
``.ci/run`` found no DRC violation, an LVS match and 672 fF of wiring, and every figure above
simulates its extraction.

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

On the 32-code ramp 112 to 143 across the mid-scale carry the model lies within 0.022 LSB of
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

- At 105 C the array's cells stand less than 50 mV out of triode, the margin that the design's own
  rows ask for: 16.7 mV at ff_hot, and at 1.08 V down to -29.7 mV (the on switch, fast devices,
  rppd high) and -10.4 mV (slow devices, rppd high). vout at code 255 is held at a level referred
  to vss so that the output keeps its swing at 1.08 V, so at 105 C the cell stack gets the same
  room at 1.32 V as at 1.08 V. No linearity or step figure suffers at those points (DNL
  0.0067 LSB or less, every step right).
- Under mismatch one of 40 samples at ss_cold has a DNL of -0.50 LSB, and the largest INL is
  0.94 LSB. Every sample is monotonic.
- The bias generator and the amplifier have no drawn layout. They were simulated as schematics
  with estimated wire loads. The array and the steering row are drawn and simulated extracted.
- Noise figures are estimates from .noise on a held code.
