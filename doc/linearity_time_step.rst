Time step of the linearity bench
================================

The linearity bench (``bench/linearity.sp``) holds every code from 0 to 255 for 1 us and reads
vout at the end of each microsecond as that code's settled level, from which DNL, INL, the span
and the monotonic figure follow. The bench runs 48 times in a sign-off run (five corners, three
points at 1.08 V and 105 C and 40 Monte Carlo samples at ss_cold), so its time step sets most of
the time that CI takes. This guide gives the settings of the deck's transient, what each was
compared against and what it moved.

Where the time goes
-------------------

Nearly all of a run is the 256 us transient. The operating point and the margin probes take
about 1.5 s, and of the transient at tt about 83 % is spent evaluating the device models, once
per Newton iteration. The cost of a run therefore follows the number of Newton iterations of the
transient, which does not depend on how busy the machine is, while the run time does.

With the former settings (``trtol=20 chgtol=1e-13``, largest step 50 ns, ngspice's sparse
solver) the transient took about 39 time points a code at tt. About 20 fall in the first 50 ns
after a code change, where ngspice cuts the step to a tenth of a nanosecond or less at each end
of the 1 ns select edges and then at most doubles it each point, and 19 fall at the largest step.

Settings
--------

The deck now sets:

.. list-table::
   :header-rows: 1

   * - Setting
     - Former
     - Now
     - Effect
   * - chgtol
     - 1e-13
     - 1e-12
     - The truncation error no longer limits the step, which then grows from each code change
       to the largest step as fast as ngspice allows.
   * - Linear solver
     - sparse
     - KLU
     - The sparse solver's factorization took 5 to 37 s of a run, depending on the point, and
       KLU's 2.1 to 2.8 s. The levels agreed within 0.00001 LSB at tt and ss_cold.
   * - Largest step
     - 50 ns
     - 50 ns
     - Unchanged, because a larger step moves the settled levels (see below).

A larger chgtol than 1e-12 or a larger trtol gave no further saving, since the truncation error
no longer limits the step. The largest step cannot grow without moving the levels: at 100 ns
they move by up to 0.006 LSB at tt and 0.023 LSB at ff_hot, at 200 ns by 0.03 LSB at tt. The
codes that switch the most selects (16, 208, 240) move most, which points to the tail of each
code change being integrated too coarsely before the end of its microsecond.

Candidates at tt
----------------

Each candidate is the deck of commit a50e214 with the settings shown (the KLU row is the new deck
itself), run with
``signoff sim CONFIG BENCH --corner tt --at temp=27 --samples 0 -j 1`` from a scratch
configuration that includes ``signoff/shim.toml``, on 2026-12-20, on the schematic with the array
extracted. The differences are the largest over the 256 codes, in LSB of the former deck's run
(1.1145 mV). Iterations are those of the transient, from ngspice's ``rusage``.

.. list-table::
   :header-rows: 1

   * - trtol
     - chgtol
     - Largest step
     - Solver
     - Iterations
     - Level difference (LSB)
     - DNL difference (LSB)
     - INL difference (LSB)
   * - 20
     - 1e-13
     - 50 ns
     - sparse
     - 33982
     - (reference)
     -
     -
   * - 50
     - 1e-13
     - 50 ns
     - sparse
     - 26846
     - 0.0001
     - 0.0001
     - 0.0001
   * - 100
     - 1e-13
     - 50 ns
     - sparse
     - 25913
     - 0.0001
     - 0.0001
     - 0.0001
   * - 1000
     - 1e-13
     - 50 ns
     - sparse
     - 24869
     - 0.0001
     - 0.0001
     - 0.0001
   * - 20
     - 1e-12
     - 50 ns
     - sparse
     - 24968
     - 0.0001
     - 0.0001
     - 0.0001
   * - 100
     - 1e-11
     - 50 ns
     - sparse
     - 24870
     - 0.0001
     - 0.0001
     - 0.0001
   * - 20
     - 1e-12
     - 50 ns
     - KLU
     - 24971
     - 0.0001
     - 0.0001
     - 0.0001
   * - 20
     - 1e-13
     - 100 ns
     - sparse
     - 29551
     - 0.0057
     - 0.0057
     - 0.0058
   * - 100
     - 1e-13
     - 100 ns
     - sparse
     - 21563
     - 0.0060
     - 0.0060
     - 0.0062
   * - 20
     - 1e-13
     - 200 ns
     - sparse
     - not counted
     - 0.0314
     - 0.0280
     - 0.0273
   * - 20
     - 1e-13
     - 1 us
     - sparse
     - not counted
     - 0.0442
     - 0.0345
     - 0.0353

Edges of 10 ns instead of 1 ns on the selects (trtol 100, 50 ns) took more iterations (27728),
not fewer, and were dropped.

Every corner
------------

The new deck was compared with the former one at the five corners and at the three points at
1.08 V and 105 C that the hot-supply rows judge. Both are the deck of this guide's commit and of
commit a50e214, each with a ``rusage`` line after the transient, run with
``signoff sim CONFIG BENCH --corner CORNER --at POINT --samples 0 -j 1`` (``--at temp=27`` at tt,
``temp=-40`` at the cold corners, ``temp=105`` at the hot ones, ``vdd=1.08`` for ff_hot at
1.08 V), two simulations at a time on 2026-12-20, on the schematic with the array extracted.
The scratch benches carry no rows, so each command made exactly one run.
Without rusage the former deck gave the same levels to the last digit. Run times are from the
run folders (the ngspice command to its last log line). Other simulations shared the eight cores
(load average 4 to 7), so run times vary by 10 to 20 % from run to run. Differences are the largest
over the 256 codes, in LSB of the former deck's run at the same point (0.0000 is below 0.00005).
The last column is the
same comparison for a largest step of 100 ns (chgtol 1e-12, sparse solver).

.. list-table::
   :header-rows: 1

   * - Point
     - Former run (s)
     - New run (s)
     - Former iterations
     - New iterations
     - Level difference (LSB)
     - DNL difference (LSB)
     - INL difference (LSB)
     - Level difference at 100 ns (LSB)
   * - tt
     - 67
     - 54
     - 33982
     - 24971
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0060
   * - ss_cold
     - 79
     - 51
     - 30878
     - 27182
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0033
   * - ss_cold_low_res
     - 100
     - 57
     - 30687
     - 27247
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0049
   * - ff_hot
     - 103
     - 64
     - 36557
     - 29302
     - 0.0006
     - 0.0006
     - 0.0006
     - 0.0231
   * - ff_hot_low_supply_high_res
     - 66
     - 54
     - 35903
     - 27940
     - 0.0003
     - 0.0003
     - 0.0003
     - 0.0048
   * - ss_cold at 105 C
     - 68
     - 50
     - 30049
     - 25883
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0069
   * - ss_cold_low_res at 105 C
     - 63
     - 43
     - 29877
     - 25846
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0076
   * - ff_hot at 1.08 V
     - 97
     - 50
     - 34439
     - 27444
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0068

The 40 Monte Carlo samples were not rerun with this deck on that bias generator. With the bias
generator referred to vss, KLU failed the operating point of 3 of the 40 Monte Carlo samples at
ss_cold (samples 11, 23 and 33; ``signoff sim signoff/shim.toml linearity``, schematic with the
array extracted, 2026-12-20), while ngspice's own sparse solver found it in all 48 runs of the
bench. The deck therefore keeps the sparse solver and loses the part of the saving that KLU gave. The new deck took a third less time
over the eight runs (422 s against 643 s) and 18 % fewer
iterations. Most of the time saved at the slow and hot points comes from KLU. No settled level moved by more than 0.0006 LSB, against 0.01 LSB allowed,
and no DNL or INL by more than 0.0006 LSB. A largest step of 100 ns would have saved about a
fifth more, but moved the levels by 0.023 LSB at ff_hot.

Operating point
---------------

The deck reads vref, vdrv and the code 0 margins from its first operating point. At every corner
ngspice finds that point only by dynamic gmin stepping, and the transient finds its own the same
way. If gmin and source stepping both fail, ngspice 45 goes on to a transient of its own and
takes its end state as the operating point, which can leave the drivers' latches undecided,
and it says so only in a note of the log. The deck deselects that fallback with
``optran 1 1 1 0 0 0`` (Newton, gmin stepping and source stepping stay on), so a failed
operating point is an ngspice error, and signoff voids a run with an ngspice error.

To show the guard, a copy of the deck with ``optran 1 0 0 0 0 0`` (Newton only, which fails at
every corner) was run at tt (``lin_opfail_new`` in a scratch configuration, 2026-12-20). signoff
voided the run on ngspice's error ("The operating point could not be simulated successfully",
"op simulation(s) aborted") after 4 s and printed no figure. The same run showed a second
hazard: when the transient does not run, the vector that collects the settled levels kept its
initial values 0 to 255, a perfect staircase of 1 V steps. The deck now starts that vector from
zeros, so such a record has no span and ``bench/post_linearity.py`` refuses it ("span is not
positive"), even without signoff's check of the log. A copy of the former deck with only Newton
and the fallback (``optran 1 0 0 100n 10u 0``) was void at tt too, because the fallback itself
stopped with "timestep too small", so the silent pass of the Monte Carlo sample was not
reproduced at tt.

Repeating the comparison
------------------------

``make linearity-step`` runs the deck and a copy with the former chgtol and solver at one point,
two simulations at a time, and prints the largest level, DNL and INL differences with
``bench/compare_linearity.py``. Choose the point with ``STEP_CORNER`` and ``STEP_AT``, for
example ``make linearity-step STEP_CORNER=ff_hot STEP_AT=vdd=1.08``.
