====================
gouldr design review
====================

1 Plan review
=============

The plan was reviewed before any design work by readers who had no part in
it. They worked by reading and hand calculation, and one finding was
confirmed with a DC run of the PDK's resistor model. Every finding below was
fixed in the plan without easing a limit. The last column names the test or
run that covers it, and a finding marked open is covered only once the part
it names is built (each such part stands in the pending list).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - ngspice drops the body temperature coefficient of ``res_xhigh_po``
       (one stripe gives the same resistance at -40, 27 and 100 C), so Rout
       is about 1150 Ohm at ss and 850 Ohm at ff in simulation.
     - high
     - The miss is stated in the pending list from the first layout. The study
       makes recorded attempts, untrimmed and then with a series trim. Silicon
       drift is a datasheet calculation.
     - ``tests/test_kit.py`` (kit coefficients and ``temp_c``), rout bench at
       ss and ff, tool Rout against ngspice
     - open
   * - 2
     - Link wiring and strap drop were missing from the INL budget. Centre-out
       links of 12 to 186 um on thin metal 2 give about 0.16 LSB, and a 2 um
       strap about 0.17 LSB.
     - high
     - Budget lines for links and straps, links on metal 3 of 1 um or more or
       of equal length, straps sized from the 0.83 mA peak and fed from the
       centre.
     - ``make size`` (link and strap terms in the budget table, the strap
       estimate over its budget for a 5 um metal 1 strap), static bench after
       rc extraction
     - open until the layout
   * - 3
     - Centre-out and sequential placement both give 0.36 to 0.41 LSB under a
       quadratic gradient, so the comparison could not separate them.
     - medium
     - The tool compares centre-out, interleaved and adjacent-pair orders with
       link resistance and keeps the best.
     - tool gradient test with hand-worked orders
     - open
   * - 4
     - The voltage coefficient had the wrong sign and no substrate term. With
       r1 at the switch a 5.73 um stripe gives 0.10 LSB at ff, and netgen
       cannot see the orientation.
     - medium
     - The tool evaluates the kit equation exactly, every stripe is drawn with
       r1 toward the output node, and the orientation is read back from the
       extracted netlist.
     - ``tests/test_kit_ngspice.py`` (one stripe at 0 V and 3.6 V, both
       orientations), ``tests/test_layout.py`` (r1 read back from the
       extracted source unit), ``tests/test_model.py`` (vectorised kit
       equation), ``tests/test_tool_vs_ngspice.py`` (model INL curve against
       the schematic at tt, ss and ff)
     - closed for the source unit and the schematic
   * - 5
     - The DNL yield table used one stripe's sigma for a two-stripe path.
     - low
     - Corrected table.
     - ``make mismatch`` (model with two stripes per path),
       ``tests/test_tool_vs_ngspice.py`` (INL spread of the 40 schematic
       samples against the model)
     - closed for the schematic
   * - 6
     - Hdl21 7.0 does not install under the system Python 3.13, and the
       fallback would have nothing to compare with.
     - medium
     - The Hdl21 venv is made from an interpreter below 3.13, checked loudly.
       The plain SPICE is compared with a reference netlist that the Hdl21 path
       wrote.
     - ``tests/test_netlist.py``, ``make`` (stops on Python 3.13 or later)
     - closed
   * - 7
     - The b7 fault patch could crash ngspice with 0.34 um fingers, and a
       crash is no catch.
     - low
     - The patch draws one finger of a tenth of the width (1.705 um with the
       switch of case 19), a test checks the model bin, and the Ro floor was
       dropped.
     - ``tests/test_layout.py`` (one 1.35 um finger draws),
       ``tests/test_faults.py`` (the patched finger simulates at tt, ss and
       ff), faults check of ``signoff run``
     - closed for the schematic
   * - 8
     - The CI budget undercounted the fault copies (about 18 min, 46 min in
       all before installs).
     - medium
     - Budget corrected, the cost per operating point is measured on the
       first extracted netlist, and pytest and the 6-bit run share the cores.
     - CI time in every closing note
     - open
   * - 9
     - The settling fixture was rounded (2 ns x ln 510 is 12.469 ns).
     - low
     - Fixture value 12.47 ns.
     - step bench self-test
     - open
   * - 10
     - The slowest silicon settling case (high resistance at -40 C, Rout
       1.36 kOhm, 19 to 21 ns) cannot be simulated.
     - medium
     - Datasheet calculation, and settling at ss held to 18 ns or less by the
       output node and logic budgets.
     - step bench at ss, datasheet calculation
     - open

2 Cases from a second reading of the plan
=========================================

Two more cases were found by reading the plan and the specification. Both
held, and both change the plan, so the changes went through the review in
section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - No budget, sizing rule or row holds the INL that resistor mismatch
       causes. With 2.85 x 11.1 um stripes the model gives a worst INL above
       0.5 LSB in 3.0 % of parts from mismatch alone, and only 2.9 % of parts
       stay within the 0.15 LSB that the budgets leave.
     - high
     - The stripe is chosen for 99.5 % yield of both DNL and INL with the
       systematic and gradient terms added, and the row ``inl_mismatch``
       holds INL in all 40 mismatch samples.
     - ``make size`` (stripe search, 5.73 um chosen at 99.95 % predicted INL
       yield), row ``inl_mismatch`` on the schematic over 40 samples
     - closed for the schematic
   * - 12
     - A shunt trim to VREF/2 scales the swing by 0.90 at ss, so code 0 gives
       about 12.9 LSB and code 255 about 243 LSB while INL, DNL and both Rout
       rows pass.
     - high
     - The shunt trim is dropped, and the rows ``zero_error`` and
       ``full_scale_error`` hold both end points to the transfer function at
       every corner.
     - rows ``zero_error`` and ``full_scale_error`` on the schematic at tt,
       ss and ff
     - closed for the schematic

3 Review of the changes
=======================

The changes for cases 11 and 12 were reviewed by a reader who had no part in
them and got only the plan, the style rules and the changes. The reader worked
the cases with a nodal ngspice model of the network (PDK stripes, the
``g5v0d10v5`` switches at 13.5 and 43 um, 2 pF) at ss and ff, and with a numpy
mismatch model of 2,000 samples. The figures below come from those runs. Each
finding changed the text of the changes, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 13
     - The new stripe rule, read as written, lands on a 2 x 2 array of
       5.73 um stripes. The stripes' capacitance to the substrate (about
       17.5 fF each at ss) raises the network's settling at ss from 16.1 ns
       to 21.0 ns, over the 20 ns limit with no logic delay, and the stripes
       alone cover about 24,100 um2.
     - high
     - The search keeps only candidates whose network settles within 18 ns at
       ss. Where none reaches 99.5 % INL yield, the best is reported and
       ``inl_mismatch`` takes the out-of-reach route.
     - ``make size`` (18 candidates, network settling at ss from an Elmore
       estimate with the kit's stripe capacitance, 5.73 um chosen at
       16.55 ns), step bench at ss
     - closed for the sizing, open for the step bench
   * - 14
     - The rule could have no solution, because 5.73 um is the widest stripe
       and width alone was searched. The gradient sign, the meaning of the
       worst corner and the placement order were left undefined.
     - medium
     - The search runs over width, series count and parallel count, takes the
       worse of ss and ff code by code, adds the gradient term with both signs
       and finds the placement for each candidate.
     - ``make size``, ``tests/test_sizing.py`` (the choice in both orders,
       a candidate just past and just inside 18 ns, a search that no
       candidate passes)
     - closed
   * - 15
     - No fixed series trim meets both Rout rows, since Rout at ss over Rout
       at ff is 1.36 in simulation (1149 to 1151 Ohm and 847 to 849 Ohm
       untrimmed), above 1100 / 900.
     - high
     - A series trim needs a network near 820 Ohm and a trim selected per
       part, with ports and a selection rule. The rout study designs it only
       after the untrimmed attempt, and it is reviewed before it is built.
     - rout bench at three corners, trim selection test
     - open
   * - 16
     - A trim switch at ``out`` trades Rout spread, settling and capacitance.
       A 100/300 um transmission gate gives 20.5 ns at ss, and a 50/150 um
       gate 16.7 ns with 82 Ohm of code-dependent spread.
     - medium
     - Recorded as a first case of the trim's own review.
     - step and rout benches at ss with the trim at both ends
     - open
   * - 17
     - Resizing the network to about 820 Ohm shortens the stripes, raises the
       peak strap current to about 1.3 mA at ff and the strap INL term to
       about 0.10 LSB.
     - medium
     - The network and the stripe are sized in one study, and the straps from
       the peak current of the sized network.
     - static bench at ff after extraction, sizing report
     - open
   * - 18
     - The ``inl_mismatch`` row alone is a weak gate. A design with 96 % of
       parts within 0.5 LSB passes all 40 fixed samples with a probability of
       about 19 %.
     - low
     - The spread of INL over the 40 ngspice samples is compared with the
       tool's prediction within 20 %.
     - ``tests/test_tool_vs_ngspice.py`` (spread of INL over the 40
       schematic samples against the model)
     - closed for the schematic

The reader also checked these parts and found them sound: the mismatch table
of case 11 (reproduced within sampling), the scale factor of 0.90 and the end
points of case 12, the definitions of ``zero_error_lsb`` and
``full_scale_lsb`` (errors of 0.003 LSB or less at every corner in the
reader's model), and that a series trim leaves the unloaded output unchanged.

4 Review of the switch sizing
=============================

Sizing each switch at its worst corner (plan changes, section 3) was reviewed
by a reader who had no part in it and got only the plan, the style rules and
the change. The reader worked the cases in ngspice with the kit models and
a numpy nodal model of the network. The figures below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 19
     - A 16 um NMOS drawn with more than one finger falls in the kit's 15 to
       20 um bin, which ngspice evaluates from the narrow finger and stops
       on (Pclm negative at nf = 3, 4 and 8, Ro 6 % low at nf = 2).
     - high
     - Each switch is netlisted as one instance of one finger with m = 8,
       so the bin follows the 2.13 um or 6.415 um finger.
     - every schematic bench run (an ngspice fatal voids the run),
       ``tests/test_netlist.py`` (m holds the fingers)
     - closed
   * - 20
     - The change's case was overstated. With the stripes at the high
       section, switch INL at ss is 0.035 LSB sized at tt and 0.032 LSB
       sized at ss, so the change gains 0.003 LSB.
     - medium
     - Case text corrected. The change stays for the share of the path at
       the worst corner. The model keeps the resistor section of each
       corner.
     - ``make size`` (drift term 0.015 LSB, N/P term 0.025 LSB),
       ``tests/test_tool_vs_ngspice.py``
     - closed
   * - 21
     - The b7 fault shrinks with the wider NMOS: 0.61, 0.79 and 0.53 LSB at
       tt, ss and ff in the reader's network, so it is caught by 0.03 LSB
       at ff.
     - medium
     - None to the sizing, because the fault's margin never constrains it.
       The row fails when any corner misses, and ss leaves 0.29 LSB.
     - faults check of ``signoff run`` (on the schematic the faulted copy
       gives 0.60 LSB at tt and 0.77 LSB at ss, but the row fails without
       the fault until the layout exists, so the check cannot judge it yet)
     - open until the layout
   * - 22
     - A network sized below 1 kOhm for the trim needs wider switches than a
       16 kOhm path gives.
     - low
     - The widths come from 2R of the sized network at each corner.
     - ``tests/test_sizing.py``
     - closed
   * - 23
     - Ro times W of one 10 um finger reads 2 to 3.5 % low against the
       drawn fingers, so the NMOS sat at 1.03 % of its path at ss.
     - low
     - The tool characterises each device again at its drawn finger width
       and sizes from that (NMOS 8 x 2.13 um, PMOS 8 x 6.415 um).
     - ``make size``, ``tests/test_characterise.py``
     - closed
   * - 24
     - The larger switch slows the level shifter's output rise, and the
       reader's chain from input to switch reached 1.83 ns at ss against
       2 ns.
     - low
     - The shifter is sized with one real unit as its load (0.8 ns from the
       decoded bit to the switch gate at ss).
     - step bench at ss
     - open until the step bench

5 Review of the bench sweeps
============================

The warm sweeps of the static and rout benches (plan changes, section 4)
were reviewed the same way, on the reader's own network of the plan's
topology with the kit models.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - The warm sweep still leaves its branch at ss (code 1 to 2, ``out`` at
       -10 V and up to 67 V after) and at ff in the test current sweep
       (-250 V at code 195), with ``itl2`` at 400 or 5,000.
     - high
     - A run that leaves the branch is voided, so no false figure is given,
       and its row is reported as not measured. The reader proposed a
       bounded copy of the stripe model in the benches. It is not taken,
       because the sign-off supplies the kit's model and drops a deck's own
       copy of a kit device.
     - static and rout benches at ss and ff, voided runs counted in the
       closing note
     - open
   * - 26
     - The rails check misses a root of two stripes past the pole that keeps
       ``out`` 3.7 LSB low inside the rails at code 128 while 123 mA flows
       into ``vref``.
     - medium
     - A current from ``vref`` outside 0 to 2 mA at any code voids the run.
     - ``tests/test_static_deck.py`` and ``tests/test_rout_deck.py``
       (stand-ins inside and outside the current window)
     - closed
   * - 27
     - A sweep at ss took 23 times the Newton iterations of tt in the
       reader's network.
     - medium
     - The cost per point is measured at every corner.
     - CI time and cost per point in the closing note
     - open
   * - 28
     - A rails check over the ramp points would void every rout run, since
       the test current lifts ``out`` while ``vref`` is low.
     - low
     - The checks and the figures take codes 0 and above only, from the
       eleventh point, with the bits of code 0 on the ramp.
     - ``tests/test_rout_deck.py`` (ideal stand-in passes)
     - closed
   * - 29
     - ``floor()`` in a behavioural source can return one ulp low, which
       dropped a thermometer output in the reader's decode.
     - low
     - The benches decode from code plus one half divided by a power of two,
       which is exact in binary.
     - ``tests/test_static_deck.py`` (ideal stand-in holds INL within 1e-3
       LSB at every code)
     - closed

The reader also found these parts sound: the 10 uA secant against ``tf``
(within 3.1 to 4.2 ppm at every code checked at all three corners), ``out``
past ``vref`` at full scale by at most 5.5 mV at ss, the resolution of the
difference of two sweeps (warm against cold ``out`` within 3.1 uV at tt),
and the state of each level shifter after the ramp (``out`` at code 0 equal
to the cold operating point at all three corners).

6 Review of the series output trim
==================================

The series output trim (plan changes, section 5) was reviewed before it was
built by a reader who had no part in it and got only the plan, the style
rules and the change as first written. That text proposed Rf of 450 Ohm,
branch stripes of 800, 400 and 200 Ohm and unit gates of 8 um and 24 um. The
reader worked the cases in ngspice with the kit models (unit gate sweeps, the
full schematic network at 256 codes with the trim, transient steps, an AC
capacitance run and a lumped strap model) and in numpy (the rule over
intermediate resistor corners, 4,000 mismatch samples of INL).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 30
     - The smaller network draws a peak of 1.44, 1.14 and 1.85 mA from
       ``vref`` at tt, ss and ff (code 133), not VREF / (4 Rout), because
       the termination and ladder add to it. The strap term grows by 1.37
       times at ff, to about 0.10 LSB for a 5 um strap.
     - medium
     - The tool takes the peak current from its network model at each
       corner (1.48, 1.17 and 1.90 mA) for the strap estimate, which now
       reads 0.177 LSB for 5 um of metal 1. The straps are sized from that
       current with the layout. The benches' current window is 0 to 3 mA.
     - ``make size`` (strap row), ``tests/test_static_deck.py`` and
       ``tests/test_rout_deck.py`` (2.87 mA passes, 3.14 mA voids)
     - open until the layout
   * - 31
     - Shorter stripes raise the stripe sigma from 0.41 % to 0.48 %, and the
       INL yield with a 0.07 LSB strap term and 0.10 LSB of gradient falls
       to 99.38 %.
     - medium
     - The stripe search ran again for the new R and kept 5.73 um 1 x 1
       (INL yield 99.70 % with the systematic curve and the gradient term).
       Its yield holds only if the straps meet their 0.05 LSB budget, which
       the layout must show.
     - ``make size``, the 40-sample schematic runs, the extracted runs
     - open until the layout
   * - 32
     - A 200 Ohm stripe at 5.73 um needs 0.476 um, below the 0.50 um minimum
       length of the kit's generator, and a narrower network stripe would
       also make the 400 Ohm one undrawable.
     - medium
     - The trim uses one stripe of 3400 Ohm (5.73 x 9.555 um) in parallel
       copies, 8 for Rf and 4 x 2^k for branch k, at 5.73 um whatever the
       network's width. Stripes of at least 8 um also keep the stripe
       model's false roots out of the trim (plan changes, section 5).
     - ``tests/test_block.py`` (branch stripe counts), ``tests/test_trim.py``
     - closed
   * - 33
     - Setting 2 alone misses both Rout rows at ss and ff, and floating trim
       inputs give any setting from 724 to 1359 Ohm and can draw current.
     - low
     - The default setting is described as the sizing point only. The trim
       inputs are static and must be driven, which the datasheet states,
       and the benches drive them through ``sky130_fd_sc_hd__buf_1`` like
       the data bits.
     - benches (``buffers()`` of the bench generator), datasheet
     - open until the datasheet
   * - 34
     - The gates add 0.455 pF at ss (all branches on), about half of it on
       ``out``, so ``out`` no longer stays under 0.25 pF.
     - low
     - The tool puts the gate capacitance of its own AC runs on ``out`` and
       the trim stripes on ``core`` in its settling estimate (15.75 ns at
       ss), and the settling row replaces the 0.25 pF limit.
     - ``make size``, step bench at ss, ``tests/test_tool_vs_ngspice.py``
       (settling estimate against the step bench)
     - closed
   * - 35
     - The change claimed that each gate sits in series with a stripe
       several times its resistance, but the unit gate peaks at 901 Ohm at
       ss against a 920 Ohm branch stripe, and the gate peak lies near codes
       151 to 168, not at mid-scale.
     - low
     - The text now gives the reduction factor of the parallel branches
       instead, and states that the rule measures mid-scale while the rout
       bench holds every code.
     - rout bench at every code
     - closed

The reader also found these parts sound: Rout at the setting the rule picks
in the reader's full network (976 to 1003 Ohm at tt with setting 2, 976 to
1013 Ohm at ss with setting 7, 1002 to 1005 Ohm at ff with setting 0), the
rule over resistor scales from 0.80 to 1.20 at each device corner (it never
picks a setting that misses at another code, with at least 35 Ohm to spare),
the tie rule, settling of 15.9 ns at ss and 13.9 ns at ff with the trim
(17.5 ns and 15.4 ns with 0.25 pF more on ``out``), zero and full-scale
errors within 0.002 LSB at all three corners with the gates' leakage at
100 C, the trim stripe mismatch (about 3 Ohm sigma on Rout), the gate
resistance of the case, and the level shifter count and power-up (both gates
of a branch follow one latch, and Rf keeps ``out`` tied to ``core``). The
reader did not check the rejection of ``vlogic`` through the three new level
shifters.

7 Review of the sweep order and solver settings
===============================================

The sweep order and solver settings of the benches (plan changes, section
4.3) were reviewed after they were first run, by a reader who had no part in
them and got only the plan, the style rules and section 4 of the plan
changes. The reader worked the cases in ngspice 45 with ideal elements and
the kit's switches, in Python and by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 36
     - ``>`` and ``<`` on a ``let`` line are read as file redirections, and a
       guard written as ``let flag = ...`` then ``if flag`` passes with only
       a warning when its condition cannot be evaluated (a misspelled
       vector). The reader's 20 ``if`` forms with an indexed vector beside
       ``or`` all read correctly. The case that fails is an ``if`` line that
       holds ``v()``, where ``(low lt -lsb)`` is read as ``lowlt``.
     - high
     - Every guard reads its condition into a flag that starts at 0 and
       voids the run unless the flag is 1, and comparisons use ``gt``,
       ``lt``, ``ge`` and ``le`` only.
     - ``tests/test_deck_guards.py`` (the ``v()`` case, and a condition
       that holds, fails or cannot be evaluated)
     - closed
   * - 37
     - An LSB Gray order that restarts at each MSB value flips two shifters
       at 15 of 255 steps (120 to 128 among them), and reordering by index
       can double the last point, because ngspice clamps an index past the
       end of a vector.
     - medium
     - The order runs backward on odd MSB values, which the text now
       states, and the trim sweep is mapped back to its settings before the
       rule. The decks check each sweep's length before they index it.
     - ``tests/test_bench_decks.py`` (one shifter per step, both variants,
       and a permutation of the codes)
     - closed
   * - 38
     - With a shunt on every node, a bench net left unconnected by a
       misspelling sits at 0 V without a warning, so an input could be
       stuck quietly.
     - medium
     - Every net of every generated deck must meet at least two elements or
       expressions.
     - ``tests/test_bench_decks.py`` (every deck, and a misspelled net that
       is found)
     - closed
   * - 39
     - In the kit's compatibility mode every point of a sweep is a cold
       start, so ``.nodeset all=0`` acts at every point and picks the root
       nearest 0 V.
     - low
     - The decks need ngspice's default mode, which the sign-off
       configurations set, and the stand-in tests now run in it too.
     - ``tests/decks.py``, sign-off configurations
     - closed
   * - 40
     - With the 10 uA test current on, the first point of a sweep is not at
       rest: ``out`` sits at 0.58 V and the PMOS drain junctions conduct into
       ``vref``. It converged in the reader's case.
     - low
     - None yet. Every sweep with the test current on starts from the
       nodeset at 0 V, and every such run of the sign-off converged with
       its guards passing.
     - rout bench and trim selection at every corner and sample
     - open
   * - 41
     - Each node may lie reltol |v| + vntol from its root, so Rout from two
       sweeps can be off by up to 7.4 Ohm at ff with reltol 1e-5.
     - low
     - The rout bench takes reltol 1e-6 (bound 0.9 Ohm).
     - rout bench
     - closed

The reader also found these parts sound: the 1 TOhm shunt (1.5e-5 LSB by
hand, 2.6e-6 LSB in the reader's network), ``.nodeset all=0`` leaving a
converged point unbiased in the default mode (1.656529 V at code 128 with and
without it), the INL resolution at reltol 1e-5 (0.0026 LSB at 3.6 V), the
sign of the ``vref`` current, and the Gray order of the trim settings.

8 Review of the transient staircase at ff
=========================================

The transient staircase above a VREF of 3.4 V (plan changes, section 4.4) was
reviewed after it was first run, by a reader who had no part in it and got
only the plan, the style rules and section 4 of the plan changes. The reader
ran a stand-in network of ideal resistors with the kit's switches at ff
(2.6 pF on ``out``, the plan's Gray order, each code held twice) against an
operating point at each code, read the limiting code of ngspice, and worked
the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 42
     - The step and supply benches still solve an operating point at VREF
       3.6 V (the ac analysis at code 128, and the transient's start), which
       can land on a false root at ff.
     - medium
     - The step transient starts with ``vref`` at 0 V and voids unless
       ``out`` and the ``vref`` current start at rest, and the supply bench
       voids unless the operating point of its ac analysis lies within
       2 LSB of mid-scale with the ``vref`` current inside 0 to 3 mA.
     - ``tests/test_step_deck.py``, ``tests/test_supply_deck.py`` (a cold
       root stand-in), step and supply benches at ff
     - closed
   * - 43
     - The transient path was compared with the dc sweeps at tt only, where
       no device reaches the 3.5 V limiting regime, so the ff figures have
       no reference.
     - low
     - None yet. A forced transient at ff models with VREF 3.49 V, where the
       dc sweep runs clean, would give one.
     - not run
     - open
   * - 44
     - The limiting rule was misstated (a 4 V step rather than a clamp at
       4 V, on each device's own voltage), and a switch point at 3.5 V
       leaves no margin over the one clean dc run at 3.49 V.
     - low
     - Text corrected. The benches switch above 3.4 V, between the tt and ff
       corners.
     - ``tests/test_transient_path.py`` (stand-ins at 3.6 V take the
       transient path)
     - closed
   * - 45
     - The transient's own reltol was not stated.
     - low
     - It is 1e-3, stated in section 4.4, which read the same as 1e-5 in the
       reader's stand-in (Rout within 0.0255 and 0.0256 Ohm of the operating
       points) with 60 % of the time points.
     - ``tests/test_transient_path.py``
     - closed
   * - 46
     - The ff transients add about 820 s of CPU to CI (static and rout of
       both variants and the b7 fault row), about 7 minutes on 2 cores.
     - low
     - The CI run's time is measured and given in the closing note of the
       issue that added them.
     - CI run on this machine
     - closed

The reader also found these parts sound: settling within each 40 ns hold
(13.4 time constants after the output starts to move, 1.8e-5 LSB at worst
in the reader's stand-in and INL of 2.58840e-2 against 2.58849e-2 LSB from
operating points), the Rout reads (within 0.026 Ohm of operating points at
every code), stiff nodes and the 1 ns step cap (no ringing, 1.5e-5 LSB with
trap), the switch between methods (no pass or fail changed), and the start
from rest with ``vlogic`` on and ``vref`` ramping, which follows the
datasheet's power-up order.

9 Review of the layout of gouldr_dac8
=====================================

The layout of gouldr_dac8 (plan changes, section 6) was reviewed after it was
first drawn and extracted, by a reader who had no part in it and got only
the plan, the style rules and section 6 of the plan changes. The reader
worked the strap, link and spine figures by hand with the kit's sheets,
simulated a thermometer decoder of the reader's own structure and a network
step at ss with the kit's stripes and switches, and compared KLU with
Sparse 1.3 on a deck of kit devices.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 47
     - The strength 4 decoder does not make the level shifter path faster.
       In the reader's decoder, where b7 feeds all 15 output gates, the
       larger input capacitance of the strength 4 cells made the path to
       the shifter's input inverter 1.83 ns against 1.79 ns at ss with
       12 fF on each output.
     - high
     - The drawn decoder is two 2-bit thermometers and one combining
       level, so b7 feeds three gates, and the inner nets, which fan out
       to seven gates, carry most of the delay. On the extracted block the
       level shifter path was 1.855 ns at tt with inner gates of strength
       2, 1.700 ns at tt and 2.033 ns at ss with strength 4 (``signoff
       sim signoff/dac8.toml shifter``). The row misses at ss and stays
       open. An input buffer per MSB, or gates placed beside the shifters
       they drive, is the next attempt.
     - level shifter bench on the extracted block
     - open
   * - 48
     - The trim stripes add their capacitance to ``core`` and ``out``. The
       reader's network step at ss with 36 trim stripes of full length on
       the output needs 23.2 ns at 1150 Ohm with the 2 ns logic delay.
     - high
     - The trim stripes are 9.555 um long, and the tool's settling
       estimate and the schematic step bench hold their capacitance
       (17.88 ns at ss on the schematic). Extraction adds 188 fF of wiring
       on ``core`` and 110 fF on ``out``, and the step bench gave 18.10 ns
       at tt on the extracted block. The settling row is judged after
       extraction at ss in the sign-off, and a miss stays open with its
       figure. Shorter, narrower trim stripes need the false roots of plan
       changes, section 5.2, to be solved first.
     - step bench on the extracted block
     - open
   * - 49
     - The sw wires through the channel between the switch row and the
       array are left out of the paths' series resistance. A 120 um run on
       a 0.3 um track is 18.8 Ohm and gives about 0.07 LSB of INL.
     - medium
     - The array is placed so that its sw pins are centred over the
       switch row's, so no sw run is longer than about 40 um, and each
       runs on a track as wide as its 2 um pin, under 1 Ohm. The extracted
       static bench holds every wire (INL 0.108 LSB at tt).
     - static bench on the extracted block
     - closed
   * - 50
     - The strap figure leaves out the metal 4 spine and feeds, about
       0.75 Ohm per rail for 80 um of 5 um metal 4, which adds 0.039 LSB of
       code-dependent INL on its own.
     - medium
     - The spine is 6 um of metal 4 over about 45 um. The strap estimate
       stays at 0.0494 LSB for the straps alone, and gouldr:study:straps
       stays open until the feed and spine are in the figure. The
       extracted static bench holds them all.
     - static bench on the extracted block, ``make size``
     - open
   * - 51
     - The placement term of 0.202 LSB leaves no room under the 0.5 LSB
       limit beside the mismatch (0.30 LSB) and the simulated terms, and
       the yield of the chosen stripe is no longer shown with it.
     - medium
     - None in this change. A fold of the array into two rows would cut
       the quadratic term to about a quarter and is the next attempt
       (gouldr:study:placement).
     - ``make size``
     - open
   * - 52
     - The peak current of 1.91 mA does not fit the plan's network of
       R = 8 kOhm, and the change does not say which network it assumes.
     - low
     - The network is the trimmed one of plan changes, section 5 (R
       5.70 kOhm, network Rout 712 Ohm at tt), and 1.91 mA is the model's
       current from ``vref`` at ff with the termination and ladder paths.
     - ``make size``
     - closed
   * - 53
     - The block's area (83,626 um2 by LVS) is far over the 20,000 um2 of
       the core_area row.
     - low
     - The row is a stretch row and stays as it is. The fold of finding 51
       and a trim group beside the network rather than past it would
       recover area.
     - core_area row
     - open
   * - 54
     - The strap half length reads 127.75 um where half the 253.5 um row is
       126.75 um.
     - low
     - Each half is taken from the inner edge of its feed, 1 um from the
       row's centre. Text corrected.
     - ``make size``
     - closed

The reader also found these parts sound: KLU against Sparse 1.3 (operating
point, transfer function and transient within about 1e-7), the links under
9.4 Ohm in the interleaved order (0.0075 LSB), the 2 um sw stubs in the
array (0.011 % of 2R), the strap sheet and resistance (34.2 mOhm per square,
0.727 Ohm per half), the array's vss riser (no dc current), and the coupling
between the vlogic and vref spines (about 7.5 fF against 140 fF).

10 Review of the measured codes
===============================

The subset of measured codes in the static and rout benches (plan changes,
section 7) was reviewed after it was first run, with 46 measured codes, by a
reader who had no part in it and got only the plan, the style
rules and section 7 of the plan changes. The reader built a stand-in of the
plan's network with the kit's switches and stripes at tt, ss and ff, ideal
gate drives and no trim, and compared INL, DNL and Rout from all 256 codes
with the rebuild, over planted faults and 22 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 55
     - With the change's own run times, CI takes about 83 minutes on 2
       cores (static 22.9 and the fault rows 22.9 of them) against 60.
     - high
     - KLU is set for every run (plan changes, section 6.2), and the short
       unary path is judged by the inl row at three corners instead of
       dnl_yield over 40 samples. The CI time on this machine and its
       estimate on 2 cores are given in the closing note of issue 8, and
       gouldr:study:ci_time holds what is still over.
     - CI run on this machine
     - open
   * - 56
     - A tenfold weaker NMOS of the binary MSB (b3) switch errs only at
       l of 7 and below, growing with u, and one bend per level spreads it
       over every l: at tt the full sweep reads INL 0.505 and DNL 0.513
       LSB, the rebuild 0.324 and 0.344 LSB, so both rows pass wrongly.
     - high
     - Tried: the ends of both binary halves at every level (76 codes
       for dac8, every code of dac6), each half rebuilt apart, which the
       reader's stand-in reproduced exactly for b3 (b2 still read 0.281
       against 0.354 LSB). On the extracted block at ss both visiting
       orders tried left the branch or needed gmin stepping at many points
       (plan changes, section 7.2), so the 46-code subset stays. Next: a
       planted fault of a weak ladder switch, and a subset that holds
       without false roots.
     - reader's stand-in
     - open
   * - 57
     - The rebuilt rout_max reads about 1 Ohm low (1018.54 against
       1019.61 Ohm at tt on the extracted block), so a part whose true
       maximum is 1100.5 Ohm at an unmeasured code can pass.
     - low
     - None. The extracted maximum lies 70 Ohm or more inside the limit at
       every corner.
     - rout bench on the extracted block
     - open
   * - 58
     - A lone error at an unmeasured code never reaches the bench (0.51 LSB
       planted at code 100 reads DNL 0.013 LSB).
     - low
     - The reader found no single physical fault of this kind. The
       threshold cases of the bench tests sit at measured codes (0, 255
       and the binary codes of level 0), and the stand-in tests with an
       error at an unmeasured code are listed misses.
     - ``tests/test_static_deck.py``, ``tests/test_rout_deck.py``
     - open
   * - 59
     - A warm sweep can jump to a spurious dc solution (out at -208 V or
       +329 V) in natural code order, which would read as a false catch.
     - low
     - Every static and rout run voids when ``out`` leaves the rails at a
       measured code (the benches' rails guard), and none of the reader's
       60 runs in the change's order jumped.
     - ``tests/test_static_deck.py`` (rails guard)
     - closed
   * - 60
     - The plan's sections 8.1, 8.2 and 10 still describe a static bench
       at every code with the trim rule, and the change's own figures
       disagree (about 3.4 minutes against 223 s).
     - low
     - Section 7 of the plan changes states what replaces them, and the
       run times name their runs. Its references to sections 4, 4.4 and 5
       now say that they are sections of the plan changes.
     - this document
     - closed

The reader also found these parts sound: the subset counts and order, the
rebuild at tt, ss and ff within 0.006 LSB, the mismatch samples (DNL equal to
1e-4 LSB, INL within 0.0043 LSB, no verdict changed), both planted faults of
the plan (0.643 and 1.090 LSB for b7, DNL 3.87 LSB for the short unary path),
a tenfold strap and an end-fed strap, and holding the trim in the static
bench (under 2 nV across the trim from gmin).

11 Review of the extracted runs within the CI limit
===================================================

Sections 8.1 to 8.3 of the plan changes (every code at the corners, the dnl
row and the short unary path on it) were reviewed after they were first
run, by a reader who had no part in them and got only the plan, the style
rules and those sections with the generated static deck. The reader built
stand-ins from the kit's 3.3 V switches with ideal resistors scaled to the
corners, and timed the deck's paths on them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 56
     - (From section 10.) A tenfold weaker NMOS of the binary MSB switch
       reads under the inl limit when only 46 codes are measured.
     - high
     - The corners measure every code (plan changes, section 8.2), which
       reads the switch at 0.554 LSB at ss on the schematic, so the inl row
       fails there. The mismatch samples keep the 46 codes and read it at
       0.295 LSB at tt, which stays a listed miss and an open study row.
     - ``tests/test_static_deck.py`` (weak b3 switch at a corner, and in a
       sample as a listed miss)
     - closed at the corners, open in the samples
   * - 61
     - At ff every code takes the transient staircase, 10,440 ns against
       2,040 ns for 46 codes (58,770 solver iterations against 11,037 on
       the stand-in), which would add 23 to 34 minutes of CPU to each ff
       static run on the extracted block, twice more for the faults that
       run the static bench, while the change stated no cost.
     - high
     - Above a VREF of 3.4 V the dc sweeps dip ``vref`` to 3.0 V between
       codes (plan changes, section 8.5), so every ff run stays in dc and
       the staircase is only the fallback. Every code stays at ff, so that
       the inl and dnl rows hold every code at every corner. The cost of
       every run is in the time ledger (plan changes, section 8.9).
     - ``tests/test_transient_path.py`` (dipped path), static runs at ff in
       the sign-off, CI run in the closing note
     - closed
   * - 62
     - The change's table set the full sweep at tt without mismatch
       against the rebuild of sample 1 with mismatch, and its catch rested
       on the kit's ss (27 C, typical resistors) at 0.507 LSB, 0.007 LSB
       past the limit, not on the sign-off's ss corner.
     - low
     - Section 8.2 now gives both paths on the same runs at the sign-off's
       corners without mismatch (tt 0.451 and 0.295 LSB, ss 0.554 and
       0.359 LSB), and the stand-in test reads the sign-off's ss corner
       (100 C, resistors and capacitors high).
     - ``tests/test_static_deck.py`` (weak b3 switch at a corner and in a
       sample)
     - closed

The reader also found these parts sound: the every-code order (all 255
steps flip exactly one level shifter, and the deck's table and decoded
codes agree), the hand estimate of the short unary path (3.923 LSB, 3.925
on the reader's stand-in), the branch on ``MC_MM_SWITCH`` (the kit's tt
section takes every code, tt_mm the 46 codes), the stopped-sweep, rails
and vref current guards on both paths, and the two end-code indices.

12 Review of the shorter benches and the dc sweeps at ff
========================================================

Sections 8.4 to 8.8 of the plan changes (the shorter step and level shifter
benches, the dipped dc sweeps at ff, the supply meshes and the tests) were
reviewed after they were first run, by a reader who had no part in them and
got only the plan, the style rules and those sections with the generated
step, level shifter and static decks. The reader ran four small stand-ins
and worked the rest by hand from the change's own figures.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 63
     - The step run misses its time share: 272 s at tt on the extracted
       block against 180 s, and at ff each trim sweep grows from 18 to 273
       dc points, about 307 s in all by the change's own rates. No ss or ff
       time of the new deck was given.
     - medium
     - The run times of every bench at every corner are in the time ledger
       (plan changes, section 8.9) from a clean-clone CI run. Choosing the
       setting once per corner and passing it to the step and supply
       benches is not open to them, because each bench of the sign-off runs
       on its own. gouldr:study:ci_time holds the miss.
     - CI run in the closing note
     - open
   * - 64
     - The glitch run ended 40 ns after the 128 to 127 edge, where the old
       bench held 120 ns, so a 3 LSB bump 41 to 49 ns after the edge read
       42.87 pV*s on the reader's stand-in against 153.9 with a 120 ns hold.
     - low
     - The two glitch holds after the edges are 72 ns, as long as the
       full-scale ones, so a disturbance that ends 50 ns after an edge lies
       inside the run.
     - ``tests/test_step_deck.py`` (a late glitch inside the hold is
       counted, and its exact area, read 1.6 % high at the 2 ns step limit,
       is a listed miss)
     - closed
   * - 65
     - The decks said that the fallback staircase reads within 1e-4 LSB of
       a tight dc sweep, where section 8.5 measured 2.8e-4 LSB at ff on the
       extracted block.
     - low
     - The deck comment now gives both measurements (1e-4 LSB on the
       schematic at tt, 3e-4 LSB on the extracted block at ff).
     - this document, plan changes section 8.5
     - closed
   * - 66
     - On the reader's stand-in at ss with 120 fF on each gate net, a delay
       of 2.0 ns left the gate net under 90 % of VREF at the idle and
       release checks of the 20 ns level shifter bench, which would void
       the run instead of printing its figure.
     - low
     - None in the bench. The sign-off's run at ss on the extracted block
       printed its figure (2.0325 ns, gt15 fall, clean-clone CI run at
       d2ba00d), so the drawn gate nets settle inside the windows, and a
       void would fail the level_shifter row, which stands open with its
       figure.
     - level shifter run at ss in every sign-off
     - closed

The reader also found these parts sound: the dip arithmetic (``vref`` is
exactly VREF at whole values and 3.0 V halfway, where the code and the
trim bits change, and a 1/16 step adds up exactly), no new blind spot in
the dipped sweep (a dc point has no memory, so a false root at a dip point
either returns by the next whole code or meets the guards there), settling
at ss (residual about 4e-9 LSB at the settled check, 0.009 ns early at the
200 ps limit), the glitch integral at a 2 ns step limit (0.03 % from a
10 ps run), the starts from rest of both transients, and the guards of the
glitch run.

