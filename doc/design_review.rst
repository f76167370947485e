Design review
=============

The plan of SHIM was reviewed before design work by readers who had no part in it, working
cases by hand from the specification, the plan and the kit's model files. Each finding below is
a case that broke the plan, with the fix taken and the run that now covers it. Findings 11 to 13
come from a second reading of the plan, and findings 14 to 18 were met while the first circuit
was built. Findings 19 to 25 come from a reading of the first cut run at points that the locked
corners did not visit (rppd at the other end of its spread from the MOS corner, 1.08 V at 105 C,
and the settling deck with inner nodes saved), and from drawing the array. Findings 26 to 28 come from the stability bench of the bias loops,
the model bench and the runs at crossed corners. Findings 29 to 32 come from a review of the
finished specification that ran the design in a chip's surroundings (a transistor reference
source on the same supply, large updates followed by one-code steps, a Monte Carlo of the span),
and findings 33 to 37 were met while those were repaired and the steering row was drawn. No limit of the
specification was eased for any of them.

Runs are named by their command. Unless a row says otherwise, they are schematic runs of
``signoff run signoff/shim.toml`` or ``signoff sim signoff/shim.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The whole loop sat inside the amplifier cell, so no deck could break it and the loop
       bench would have measured something else.
     - serious
     - ``shim_amp`` has separate ports vn and vg. ``shim_core`` brings both out and ``shim_dac``
       joins them.
     - The loop bench breaks the loop between vg and vn by double injection at codes 0, 128 and
       255, at every corner. Its low-frequency loop gain (74 to 77 dB) is the amplifier's
       open-loop gain.
   * - 2
     - With the dump into vdd the output stage current changed with the code, and the vg error
       moved by 0.3 to 0.9 LSB over the range.
     - serious
     - Every unselected cell dumps into vout, so the output stage carries 255 uA plus its sink
       at every code.
     - Linearity at every corner. The INL at ff_hot is in the results table of the README.
       The model bench waits for the model.
   * - 3
     - vref as a copy of iref through rppd left the array stack short of headroom at ff_hot.
     - serious
     - vref comes from a long diode biased near its zero-temperature-coefficient current, and
       the switch sources sit below it by the difference of two diodes (finding 18).
     - The linearity bench prints Vds - Vdsat of a unit, its cascode and its switch at codes 0
       and 255 at every corner.
   * - 4
     - A minimum-length switch needed vdrv within 60 mV of a 1.08 V supply at ss_cold.
     - serious
     - Switches are 1 um long. vdrv comes from an on-switch replica and is printed with its
       distance below vdd.
     - The linearity bench prints vdrv and vdd - vdrv at every corner.
   * - 5
     - 256 operating points with alterparam and reset would take minutes a run, and the
       40-sample row would not fit in CI.
     - serious
     - No alterparam loop. The sweep is a transient staircase instead of a .dc sweep (finding
       17). Faults aim at nominal rows.
     - Bench times measured and recorded in the README.
   * - 6
     - A select stuck at 0 gives a dead step that a count of reversals passes.
     - serious
     - A step is right only when it moves at least 0.1 LSB the way the code moved, and a held
       code must move less than 0.1 LSB.
     - The function bench counts steps this way. The measurement tests include a dead step
       and a held code that moved 0.3 LSB. The logic fault waits for the logic bench.
   * - 7
     - ngspice's default reltol allows 0.66 mV on vout, about the whole 0.5 LSB band.
     - minor
     - ``method=gear reltol=1e-4`` for every run in ``signoff/shim.toml``.
     - Settling at tt with reltol 1e-4 and 1e-5 (see the README).
   * - 8
     - A second pole at 2.5 GBW and the Rf pole at 10 GBW left about 57 degrees at ff_hot.
     - minor
     - Second pole at 4 GBW or more, with the output stage at about 305 uA at every code.
     - Loop bench at ff_hot, codes 0, 128 and 255.
   * - 9
     - A fixed LSB is 8 to 10% off at the slow and fast corners.
     - minor
     - Every bench takes its LSB from its own codes 0 and 255.
     - The measurement tests, and every bench that prints lsb_mv.
   * - 10
     - A signed model error with a lone maximum would hide a large negative error.
     - minor
     - The model figure is the largest magnitude over the ramp.
     - Waits for the model.
   * - 11
     - At 1.08 V and 105 C, which the specification allows, vref rises with temperature and the
       output PMOS runs out of room at code 255. No corner covers it.
     - serious
     - vref is held nearly flat with temperature (finding 18) and Rf is 1.0 kohm, so the span
       at the slow corner is 279 mV instead of 333 mV.
     - Rows ``dnl_hot_supply``, ``inl_hot_supply``, ``array_window_hot_supply`` and
       ``output_window_hot_supply`` of ``signoff/shim.toml``, also run by ``make hot-supply``.
       DNL, INL and the array window are met. The output window is 15.8 mV on slow devices and
       stays pending (see the note on the output window at 1.08 V and 105 C).
   * - 12
     - With a plain five-transistor first stage the open-loop gain is 28 to 32 dB, and vg moves
       by 0.15 to 0.66 mV over the codes.
     - serious
     - NMOS cascodes on the input pair, with their gate from a replica, give 74 to 77 dB.
     - Loop bench (loop_gain_db) at every corner.
   * - 13
     - A tail taken straight from vbamp sits 7 mV from triode at ss_cold with vref at 0.48 V.
     - minor
     - The tails mirror a local diode five times wider, fed from one vbamp unit.
     - Amplifier block runs at ss_cold (not kept as a bench).
   * - 14
     - The first bias cell left the vbn port unconnected.
     - serious
     - See the note on the reference gate.
     - Every bench.
   * - 15
     - The first driver crossed low, so both switches of a cell were off at mid-supply.
     - serious
     - See the note on the driver crossing.
     - Settling and function at every corner.
   * - 16
     - A diode-connected reference left the unit current 13% low at ss_cold and the span at
       242 mV.
     - serious
     - See the note on the reference mirror ratio.
     - Span at ss_cold.
   * - 17
     - A .dc sweep through the drivers inside the loop fell back to gmin stepping at most code
       changes.
     - serious
     - See the note on the DC sweep.
     - Linearity at every corner and the 40-sample row.
   * - 18
     - The stack of unit, cascode and switch saturation voltages reaches 0.47 V at 105 C, while
       the output needs vref below about 0.60 V at 1.08 V and 105 C.
     - serious
     - vref is a 2.6/4 um NMOS diode at 10 uA, near its zero-temperature-coefficient point, and
       lies between 0.53 and 0.60 V at every corner. The switch sources sit on a wider diode at
       15 uA, 0.13 to 0.19 V below vref.
     - Headroom lines of the linearity bench at every corner and in ``make hot-supply``.
   * - 19
     - The span follows the rppd sheet resistance alone. At ss, 1.08 V, -40 C with rppd at its
       low end the span was 229.7 mV against the specification's 250 mV.
     - serious
     - Rf is 1.14 kohm, sized for the low end of rppd. The larger span at the high end is won
       back by bias levels that follow the stack (finding 21) and a low-supply clamp on vref
       (see the note on the output window at 1.08 V and 105 C).
     - Span row at ss_cold and ss_cold_low_res (the new locked corner).
   * - 20
     - The amplifier's first-stage cascodes sat 51 to 63 mV inside triode at ss, 1.08 V, 105 C
       with rppd high, and the loop gain fell to 62 dB. Their gate was an IR drop in 26.5 kohm
       of rppd, which moves with the sheet resistance.
     - serious
     - The cascode gate comes from a replica cascode on a drop of about 4 kT/q across a
       triode device that shares its gate, so it follows the pair's Vdsat and not the sheet.
     - ``bias_margin`` and ``bias_margin_hot_supply``, and the loop bench at every corner.
   * - 21
     - A summed stack window passes with a device in triode. On fast devices at 1.08 V and
       105 C with rppd high the cascode margin was 0.79 mV while the sum read 72.7 mV. vbc was an
       IR drop in 37 kohm of rppd, and vdrv's PMOS source was 0.5 mV inside triode at ss_cold.
     - serious
     - The sum is gone. vbc and vdrv come from cascode and switch replicas on levels set by a
       ptat current in rppd, so the levels follow the weak-inversion Vdsat and the sheet
       resistance cancels in their ptat share. Every margin is a single device: ``bench/make_margins.py`` probes
       every MOS of the bias and amplifier cells, and a device meant for triode is named in its
       cell with the reason.
     - ``cell_margin`` and ``bias_margin`` at every corner (including the new corner of fast
       devices at 1.08 V, 105 C, rppd high) and ``*_hot_supply`` at 1.08 V, 105 C on slow devices
       with rppd at both ends and fast devices with rppd low.
   * - 22
     - The driver broke before it made. At the 127 to 128 carry both gates of a switch pair
       crossed 0.25 V below their on level at ss_cold, the cell node fell from 425 to 207 mV and
       vout moved 0.7 LSB the wrong way. vdrv sagged 190 to 215 mV on the 0 to 255 step.
     - serious
     - Cross-coupled NAND gates on vdrv, so a gate falls only once its partner has nearly risen,
       and a 15 pF vdrv bypass (see the note on the driver breaking before it makes).
     - ``switch_overlap``, ``carry_excursion`` and their rows with the binary selects 0.3 ns
       early and late, at every corner, all met since the narrower switches (see the note on the
       driver breaking before it makes).
   * - 23
     - The start-up bench did not start from a dead supply. Its ideal reference source held
       iref at 2.59 V while vdd was 0 V.
     - minor
     - The bench's 10 uA reaches iref through a PMOS mirror on vdd (see the note on power-up
       from a biased state).
     - Startup row at every corner with codes 0, 170 and 255 held, and the idle current of each.
   * - 24
     - The output window at 1.08 V and 105 C on slow devices was 15.8 mV against 50 mV.
     - serious
     - Third attempt: levels that follow the stack, a clamp that lowers them at low supply and
       high temperature, and a wider output PMOS (see the note on the output window).
     - ``output_window_hot_supply``, met at 52.4 mV on the third attempt.
   * - 25
     - The array was not drawn, so no row saw its wiring.
     - serious
     - Common-centroid array in ``layout/shim_array.tcl``, every unary cell one unit in each row
       and column, binary cells on the diagonal, dummy ring and a tap in every row. The whole
       DAC simulates its extraction with each cell merged to one line (``extracted``), and the
       switching order follows the placement's saddle terms.
     - ``signoff/shim_array.toml`` (DRC, LVS, extraction, the cell error row and the layout
       fault), ``signoff/shim_array_rc.toml`` (the same row on the flat extraction with wire
       resistance), and every row of ``signoff/shim.toml`` on the extracted array.
   * - 26
     - The bias generator's reference follower and low-supply clamp are feedback loops, and no
       bench showed their stability. At 1.08 V and 105 C the clamp loop had no dominant pole and
       a phase margin of 35.7 to 41.3 deg.
     - serious
     - The vref bypass grew from 0.6 pF to 5.4 pF, which slows the clamp's four-copy path so
       that its one-copy lift crosses unity (clamp 58.7 deg or more). The follower keeps its
       4.5 pF pin capacitor (47.4 deg or more).
     - ``bias_loops`` bench: ``follower_phase_margin`` at every corner and at 1.08 V, 105 C,
       ``clamp_phase_margin`` at 1.08 V, 105 C, ``clamp_idle`` elsewhere. The follower and the
       clamp are gone since findings 29 to 31, and ``reference_phase_margin`` judges the
       reference loop that replaced them.
   * - 27
     - The first parameters of the real-number model put it 0.93 LSB off the transistors at tt:
       cell currents read with the drains at vref were 0.64 % high, and the loop's AC gain
       overstated its static gain (see the note on the model parameters).
     - serious
     - Cell currents through each select's own driver and switch into vg held at vref, and a
       transresistance fitted to the bias and amplifier over the full-scale current.
     - ``model_agreement`` and ``model_search`` at every corner.
   * - 28
     - The locked corners pair the supply and temperature ends in two ways only. At the
       crossings (slow and fast devices at either supply and temperature end, passives at either
       end, and the skewed device corners) the switch overlap reached -39.2 mV (ss, -40 C,
       1.32 V, passives wcs) and the bias margin 43.7 mV (fs, 105 C, 1.08 V), beyond the figures
       of the locked corners. No block stopped working.
     - minor
     - Listed with the rows that they belong to (see the guide to the crossed corners).
     - ``make crossed``, outside CI.
   * - 29
     - vout followed the supply: vout/vdd at 1 kHz was -22 dB at tt and -5.2 dB at ss, 1.32 V,
       105 C, rppd high, where the low-supply clamp drew current. The levels came from PMOS copies
       on vdd into rppd, and the clamp pulled vref with vdd to hold the output window at 1.08 V
       and 105 C.
     - serious
     - The clamp is gone. vout at code 255 is a level referred to vss, twice the difference of
       the gate-source voltages of a thick-oxide and a thin-oxide NMOS scaled by rppd, and vref
       is that level less a replica of the span (15 unit currents in 17 times Rf). Every level is
       fed from a cascoded PMOS copy or is referred to vss. The cell margins at 105 C pay for it
       (cell margin attempt 5).
     - ``psrr`` at every corner and ``psrr_hot_supply`` (-50.0 dB or better), with iref from a
       cascoded PMOS source on the same vdd; ``output_window`` and ``bias_margin`` rows; psrr at
       the crossed corners.
   * - 30
     - The reference loop rang after a large update: at ff_hot vout was 0.82 LSB off its
       settled level 1 us after 0 to 255, because vg's dip reached the unit gate through vbamp
       and the input pair, and 0 to 127 then 127 to 128 moved +0.72 LSB.
     - serious
     - The amplifier's bias line vbamp is a second copy of the reference loop's output into its
       own resistor, so kicks on it stay off the unit gate, and the follower is replaced by the
       reference loop of finding 31.
     - ``recovery`` at every corner (0.023 LSB or less, 1 fF from a select onto the pin); the
       jump-then-step patterns in the function sequence; ``reference_phase_margin``.
   * - 31
     - The iref pin sat 0.17 V below a 1.08 V supply at the slow cold corners, so a cascoded
       source left saturation, and fed through a PMOS mirror the span fell to 240.4 mV at
       ss_cold_low_res.
     - serious
     - A loop holds the pin at a level referred to vss: an NMOS pair compares the pin with vtg
       (the threshold-difference current in rppd) and its mirror drives the unit gate as a current
       into rppd. The tail is rppd and the target does not follow the gate, so no second loop
       closes through them (see the note on second loops). A thick-oxide start-up device lifts
       the gate while the pin is near vdd (see the note on the stuck state).
     - ``pin_room`` at every corner and at 1.08 V, 105 C (420 mV or more);
       ``span_with_source`` (261.1 mV); ``reference_phase_margin`` rows (55.5 deg or more);
       startup at every corner.
   * - 32
     - Under mismatch the span missed at ss_cold_low_res: 40 samples of a two-code bench gave
       244.8 to 258.9 mV, six of them under 250 mV.
     - serious
     - Rf is 2.5 % larger (1.17 kohm at tt), which puts the mean three sigma above 250 mV. A
       larger reference would have asked the chip for more pin current and was not needed.
     - ``span_mismatch``: mean less three sigma 253.6 mV over 40 samples.
   * - 33
     - In one Monte Carlo sample the linearity deck's operating point failed gmin and source
       stepping and was found only by ngspice's transient fallback, which can leave the drivers'
       latches undecided.
     - minor
     - The deck turns the fallback off, so a failed operating point voids the run, and keeps the
       sparse solver, with which every sample converges (KLU failed 3 of 40). The bias
       generator has no stuck state left.
     - The linearity bench at every corner and its 40 Monte Carlo samples.
   * - 34
     - CI took 2300 s in a fresh clone, over its 30 minutes.
     - minor
     - Looser time-step control in the linearity staircase, and the swapped-driver fault aimed
       at the settling bench.
     - ``.ci/run`` in a fresh clone: 1461 s.
   * - 35
     - Drawn, the binary sp and sn lines carried about 5 fF instead of the 12 fF estimate. The
       held gate overshot through the driver's hold device and the b0 pair's switch overlap fell
       to -6.4 mV at ss_cold.
     - serious
     - Dummy fingers on vss bring every binary line to the sixteen switch gates of a unary line
       (see the note on the binary gate lines).
     - ``signoff/shim_steer.toml`` (DRC, LVS, extraction and the row's own switch overlap), and
       every row of ``signoff/shim.toml`` with the row extracted.
   * - 36
     - The kit's PSP model gave a single 32 um finger a third of the current of four 8 um
       fingers, and a bias generator drawn with such copies sat vref at the supply rail.
     - serious
     - Every device wider than 10 um is split into fingers of at most 8 um (see the note on wide
       single-finger devices).
     - The bias and supply rejection rows above.
   * - 37
     - The thin-oxide device of the threshold-difference cell drained into a PMOS diode, so the
       supply reached it (-30 dB on vref), and a cascode did not fit under 1.08 V at -40 C.
     - serious
     - The cell is folded into a thick-oxide diode referred to vss (see the note on the
       threshold-difference cell).
     - ``psrr`` and ``bias_margin`` rows.
   * - 38
     - The introductions claimed 50 dB of supply rejection with any allowed source, and a top of
       the span that no oxide skew moves.
     - minor
     - Both claims confined to where they hold.
     - ``psrr`` with a 10 Mohm source, outside CI.
