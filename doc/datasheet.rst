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

ARRAY_TEXT

Using the model
---------------

MODEL_TEXT

Using the logic
---------------

LOGIC_TEXT

Limits of this release
----------------------

LIMITS_TEXT
