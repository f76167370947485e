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
    shim_switch x19   1 um NMOS pair: cell current to vg or to vout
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

RESULTS_TABLE

Monte Carlo at the slow cold corner
-----------------------------------

MONTE_CARLO

Transfer curve, DNL and INL
---------------------------

.. image:: transfer.png

.. image:: dnl_inl.png

DNL_INL_TEXT

The 127 to 128 update
---------------------

.. image:: settling.png

SETTLING_TEXT

Loop gain
---------

.. image:: loop.png

LOOP_TEXT

Power-up
--------

.. image:: startup.png

STARTUP_TEXT

The drawn array
---------------

.. image:: shim_array.png

The current-cell array is drawn in Magic from the kit's device generators
(``layout/shim_array.tcl``). Unary cell ck takes column (row + k) mod 16 of every row of a 16 by
16 grid, so it has one unit in each row and each column and a linear gradient cancels inside
it. The binary cells sit on the diagonal in pairs mirrored about the centre, inside a ring of
dummy units, with a substrate tap under every row. The array measures 95.8 um by 130.8 um.

ARRAY_FIGURES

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
(``+shim_placement=FILE``, lines of row, column and select index, which the model bench builds
from the drawn map) with ``+gradient_x_mv`` and ``+gradient_y_mv``, in mV from one edge of the
array to the other.

MODEL_FIGURES

Using the logic
---------------

``rtl/shim_logic.sv`` is synthesisable SystemVerilog: a thermometer decode of code[7:4] and
a register of every select on the rising clock edge, with an asynchronous active-low reset that
turns every cell off. Keep the selects' wires to ``shim_dac`` short and equal: each select
drives one driver gate, and the settling rows were run with the binary selects 0.3 ns early and
late against the thermometer selects.

LOGIC_FIGURES

Limits of this release
----------------------

LIMITS_TEXT
