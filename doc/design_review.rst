Design review
=============

The failing cases found in review of the plan (the project's architecture), each with its severity, the
fix taken into the plan, and the test or run that covers it. A row stays open until that test or run
exists and passes; its row in ``signoff/pending`` says what is missing.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - Carry rails rippling by abutment meet the tap in row 1, not the next bit: every carry hop open.
     - serious
     - Carry hops are routed like every other net between leaf cells; no net relies on abutment.
     - macro LVS in ``signoff run``; smoke8 and exh4 mismatches
     - open: no macro yet
   * - 2
     - Inputs held only until DONE rises: the next operation fires a footed input stage's second rail
       and flips ifr_donesel while REQ is high.
     - serious
     - Inputs stable from a setup time before REQ rises to a hold time after REQ falls; both in the
       macro's Liberty; every bench moves inputs exactly there.
     - rand8 and exh4 rail_clashes and extra_edges; the macro's setup and hold arcs
     - open: no macro yet
   * - 3
     - exh4 over 8192 operations at two corners costs 5 to 20 CPU hours.
     - serious
     - Lean cells, decks that save only measured nets, 3104 operations, budget redone on the first
       extracted ifr_alu4; any excess over CI's hour stays an unmet figure.
     - timing of the first extracted ifr_alu4; CI time of each landing
     - open: no macro yet
   * - 4
     - No single evaluate leaves every dynamic node high, so unprobed = 0 was unmeetable, and a small
       fixed pulse let keeper_removed pass.
     - serious
     - Four evaluates that together leave every labelled node high; a pulse of 0.3 x C x VDD in 100 ps;
       judged on the end level after a 1 us hold and on flips.
     - keeper bench; keeper_removed fault
     - open: no bench yet
   * - 5
     - The macros' Liberty must match the slowest side state, but a sampled state rarely holds the full
       carry chain.
     - serious
     - Worst-case macro Liberty, with ``vectors`` holding the full-chain ADC and a logical state.
     - signoff's arcs check on ifr_alu4 and ifr_alu8
     - open: no macro yet
   * - 6
     - A 0.15 um hvt keeper holds a 4-high stack of 0.36 um nfets at 1.10 V at ss, 100 C: it never
       evaluates.
     - serious
     - Keeper L sized so every stack evaluates at ss, 100 C and 125 C.
     - signoff's logic check at ss, 100 C on ifr_instage, ifr_mdslice and ifr_carry; ``python -m
       ifripple.bench.domino`` on all three at ss, 100 C and 125 C, whose settled_pct limit (the
       evaluating rail within 10 % of VDD before PC falls) fails the bench when a stack does not
       evaluate (reports/cells.md); exh4 at ss and the keeper bench at 125 C once the macro exists
     - covered at 100 C by the logic check, and at 100 C and 125 C by the domino bench with its limits,
       for ifr_instage (three-nfet stacks), ifr_mdslice and ifr_carry (four), keepers L 0.7 um; exh4 and
       the keeper bench are not written
   * - 7
     - ``nfet_01v8`` has no model below W = 0.42 um.
     - minor
     - Below 0.42 um the schematic names ``sky130_fd_pr__special_nfet_01v8``, as Magic extracts it under
       areaid.standardc; an Hdl21 ExternalModule names it.
     - ``ifripple.circuits.devices.nfet`` picks the name (``tests/test_circuits.py``); signoff's lvs
       and logic checks of ifr_cdone, whose nfets are 0.36 um
     - covered
   * - 8
     - DONE's falling edge followed the first carry rail to reset; tree nodes with unused inputs tied
       high never fall.
     - serious
     - ifr_ctree is a C-element with unused inputs tied to used ones; ifr_donesel delays each edge.
     - reset_margin_ps and done_margin_ps in exh4 and rand8; for the cells, signoff's logic check of
       ifr_ctree at tt and ss (Z falls only when every input is low, and holds otherwise), ``python -m
       ifripple.bench.ctree`` (Z held 1 us at ss, 125 C with two inputs high and two low) and ``python
       -m ifripple.bench.donesel`` (DONE falls only after both TREE and MD have fallen)
     - open: the cells pass (reports/cells.md, Control and far columns); the macro and its margin
       benches are not built (``brief:review:completion_fall``)
   * - 9
     - About 0.77 MB a transistor a run: 8 parallel ifr_alu8 runs need about 9.6 GB.
     - serious
     - jobs = min(cores, free memory / (0.8 MB x transistors + 50 MB)).
     - peak memory logged by the bench runner
     - open: no bench runner yet
   * - 10
     - ``make alu N=32`` had no stated benches and its cost grows faster than N.
     - serious
     - Drawn checks and a short bench (64 random, five chain lengths twice, energy at tt) with about 3
       jobs.
     - a timed ``make alu N=32`` report
     - open: no macro yet
   * - 11
     - md_short is caught only if the matched delay has no spare stage.
     - minor
     - k is the fewest stages that meet the margin at every corner.
     - md_short fault on smoke8 done_margin_ps
     - open: ifr_mdslice is built with k = 4, the fewest stages with which the slice bench sees Y
       settle before MD rises at tt and ss (reports/cells.md); smoke8 and the fault are not written
   * - 12
     - A keeper gate beside a pfet_01v8 gate needs the hvtp spacing, more than a 0.46 um gate pitch.
     - minor
     - The stick compiler spaces them by the hvtp rules.
     - ``tests/test_sticks.py`` (keeper and pfet gates on one diffusion sit 0.36 um apart, hvtp
       islands keep 0.18 um from plain pfet gates); signoff's drc on ifr_instage
     - covered for ifr_instage, ifr_mdslice and ifr_carry; every later keeper cell adds its own drc

Not examined in the first review: how signoff's logic check drives dual-rail inputs while PC is low (the
cells keep their feet unless that check passes a footless cell), and charge sharing in series stacks,
which the logic check at ss and exh4 exercise.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - The done and reset margins are specified and simulated with no load on Y. A user who loads Y with
       100 fF and DONE with little sees Y settle about 400 ps after DONE rises, and DONE fall while Y is
       still high; every margin row still passes.
     - serious
     - A maximum load on Y, COT and COF, stated in Liberty as max_capacitance; every margin bench runs
       with those outputs at that load and DONE unloaded, and both delay chains are sized there
       (Cells, Output loads; ifr_outmux, ifr_donesel, ifr_mdslice).
     - done_margin_ps and reset_margin_ps in exh4, rand8 and smoke8 at the stated load
     - open: the Liberty gives COT and COF max_capacitance 20 fF and Y 50 fF; ifr_outmux drives Y's
       50 fF in the slice bench, which loads Y so and finds it settled before ifr_mdslice's MD rises;
       ifr_donesel and the margin benches are not built (``brief:review:output_load``)

Lean slice revision
-------------------

The findings of the review of the lean slice (the plan's section 2 as revised) that concern the cells
built so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 13
     - An ADD followed by an AND, OP changed at the hold time after REQ falls: ADD falls, ifr_donesel
       switches to MD (low through the add), and DONE falls before the carry rails and Y have reset.
       The reverse order is the same.
     - serious
     - ifr_donesel has no select: DONE = TREE delayed or MD delayed, each edge through its own chain;
       TREE never rises in a logical operation and MD never rises in an add.
     - rand8 and exh4 reset_margin_ps with OP changed at the stated hold, in both orders of operation
       class; for the cell, ``python -m ifripple.bench.donesel`` on the extracted ifr_donesel, a logical
       operation, an add and a logical operation again, failing if DONE falls before the later input's
       fall or moves more than once each way a cycle
     - open: the bench passes at tt and ss (reports/ifr_donesel_bench.txt); the macro and its margin
       benches are not built (``brief:review:done_select``)
   * - 14
     - The footless-gate rule let the PCA-clocked carry pair drop its foot. In an AND with A = B = 1,
       PCA stays low, the generate branch fights the precharge pfet all evaluate, COT drifts up, and
       the next bit's S fires: Y = 1 where AND gives 0.
     - serious
     - The rule is stated per clock: a gate drops its foot only if every input is null whenever its own
       clock is low. The PCA pair keeps its foot.
     - ``tests/test_circuits.py::test_every_rail_keeps_its_foot`` (no path from X_COT or X_COF to
       ground but through the PCA foot, and none from any PC rail but through its PC foot); signoff's
       logic check of ifr_carry at tt and ss; exh4 mismatches on AND and BIC once the macro exists
     - covered in the cell: ifr_carry's carry pair has one 0.75 um foot on PCA, and the logic check
       passes; exh4 is not written
   * - 15
     - The 150 ps a bit target rests on a schematic 105 ps; with the first form's extraction factor and
       a routed hop and climb to ifr_cdone, about 198 ps.
     - serious
     - ifr_cdone sits beside ifr_carry in row 1 and the hop runs straight over the tap; the slice bench
       loads each carry rail with that hop's capacitance.
     - ``python -m ifripple.bench.slice``: an 8-bit chain of extracted ifr_carry, each rail loaded by the
       next carry, an ifr_cdone and 2.76 fF of met1 (a 32.6 um hop, from the cells' LEF); chain8's slope
       once the macro is extracted
     - open: 157.7 ps a bit at tt (reports/cells.md, ``brief:slice:ripple``); chain8 is not written
   * - 16
     - The keeper bench's evaluates were ADD and AND with complementary operands; CIF fires in both
       adds and CIT is never held by its keeper, and in the ANDs the precharge pfet, not the keeper,
       holds the carry nodes, so unprobed = 0 could not be met.
     - serious
     - ADD(a, b), ADC(~a, ~b, CIN = 1), AND(a, b) and AND(~a, ~b); a node whose clock is low is not
       counted as probed.
     - keeper bench unprobed and end_pct; keeper_removed fault
     - open: the keeper bench is not written; the slice bench runs all four operations on one bit and
       finds them correct at tt and ss
   * - 17
     - CI on 2 cores: exh4 alone would take about 95 minutes at the plan's rate, more at the accurate
       options.
     - serious
     - Simulated time is cut, never function or vectors: decks drive REQ from DONE, one deck a control
       word in parallel, lean control and far columns, the first extracted ifr_alu4 timed first.
     - timing of the first extracted ifr_alu4; CI time of each landing
     - open: no macro yet; the slice bench costs about 11 CPU minutes at both corners and
       characterisation about 78 (reports/simulation_cost.md, ``brief:budget:ci``)

Verification tiers and budget revision
--------------------------------------

The findings of the review of the plan's sections 7 and 8 as revised, after simulation costs were
measured on this library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 18
     - The landing tier's total is over 2 cores' 100 minutes from measured figures; a run killed at 120
       minutes leaves no report.
     - serious
     - The landing tier is budgeted for 2 cores from measured figures; characterisation to 50 CPU
       minutes; CI prints each stage's time as it ends.
     - CI's stage times at every landing; ``brief:budget:ci``
     - open: stage times printed; characterisation 22.8 CPU minutes and the whole run 33.5 minutes on
       2 cores (``.ci/run`` of b2e2f83; reports/simulation_cost.md); the macros' benches are to come
   * - 19
     - The keeper evaluates give every bit the same X, so half of ifr_alu4's X nodes are never probed.
     - serious
     - The logical evaluates are AND(a, ~b) and AND(~a, b).
     - keeper unprobed and end_pct
     - open: the keeper bench is not written
   * - 20
     - With REQ rising a fixed time after DONE falls, the inputs cannot sit at both the stated hold and
       the stated setup, and nothing checks the macro's setup and hold.
     - serious
     - Every data input moves at the hold after REQ falls and at the setup before REQ rises; the bench
       prints what it applied.
     - smoke4 and exh4 mismatches and rail_clashes
     - open: smoke4 is not written
   * - 21
     - A carry rail stuck by precharge_open holds DONE, the environment stalls, and the fault passes.
     - serious
     - The environment moves REQ after a bound and scores the operation a mismatch.
     - precharge_open fault run
     - open: no macro bench yet
   * - 22
     - Under a layout fault signoff reaches only top-cell labels, so the macro keeper bench cannot see
       ifr_carry's nodes.
     - serious
     - A cell-level keeper bench on ifr_carry (keeper_cell_end) catches keeper_removed.
     - keeper_removed fault run; keeper_cell end_pct
     - open: the keeper_cell bench is not written (``ifripple:spec:keeper_cell_end``)

The decoder of static gates
---------------------------

The findings of the review of the decoder as RTL synthesised onto six static gates (the plan's sections
2 and 4 as revised), in place of the custom cell ifr_opdec.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 23
     - The locked cell list still named ifr_opdec and none of the six gates, so every check of a cell
       with no layout, schematic or Liberty would fail on it, and no release could be cut.
     - serious
     - The lock lists the six gates in place of ifr_opdec; the decoder is checked by its own bench and,
       inside the macros, by smoke4 and signoff's checks of ifr_alu4 and ifr_alu8.
     - ``signoff lock``; the six gates' drawn and model checks in ``signoff run``
     - open: the lock lists the six gates, and they pass every check of a built cell at tt and ss
       (``.ci/run`` of 95507bd, rebuilt 107 of 107); smoke4 and the macros are not built
   * - 24
     - ABC maps without output loads, so each control line hangs on whatever final gate it picked; in
       the review's OpenSTA run on stand-in gates at ss, ten of the eleven outputs exceed the 1.0 ns
       max_transition at N = 32.
     - serious
     - Every decoder output ends in a line driver instantiated in the RTL and kept through synthesis;
       the tiler adds repeaters of the same drive where one driver's max_capacitance would be exceeded.
     - ``python -m ifripple.bench.decoder``: settle times at N = 4, 8 and 32; OpenSTA max_transition
       on the extracted macro
     - open: no macro yet, so no repeaters and no macro timing
   * - 25
     - The decoder test simulated the gate netlist unloaded; with its lines attached the worst output
       settles 2.4 times later at N = 8 in the review's run at ss, as ABC made BPOS an inverter of the
       whole BNEG line, so a setup time taken from it would be short.
     - serious
     - The bench loads each output with its line at N = 4, 8 and 32; no output line feeds a gate inside
       the decoder; the macro's setup time comes from decks of the extracted macro.
     - ``tests/test_decoder.py`` on the synthesised netlist; the decoder bench at the stated loads;
       smoke4 with the applied setup printed
     - open: no macro yet, so no setup time from its decks and no smoke4
   * - 26
     - Column 0 had no tap: ifr_pcbuf and the CIN ifr_instage make row 1 17.5 um wide, so its left
       cells lie more than 15 um from column 1's taps, and the gates that replace ifr_opdec and its
       tap slice are tapless; ifr_mdslice (27.6 um) in column N+1 has the same fault.
     - serious
     - The tiler puts an ifr_tap at both ends of every row of columns 0 and N+1, and more where a row
       is longer, so no point lies farther than 15 um from a tap.
     - signoff's drc on ifr_alu4 and ifr_alu8
     - open: no macro yet
   * - 27
     - signoff's routed check needs a block that uses every row cell, but the six gates reach the
       wrapper only through ABC's choices, which can leave out nand3 or oai21.
     - minor
     - The wrapper places one of each static gate, inputs through ifr_tie.
     - signoff's routed check
     - open: the wrapper is not written (``brief:wrapper:ifr_alu8_top``)

The built cells
---------------

Faults found in the views and documents of cells that had passed their checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 28
     - ifr_instage's Liberty timed PC with POS, NEG and ZERO all high, an illegal state: its rising arcs
       15 to 35 % slow.
     - serious
     - Its legal condition allows at most one of POS, NEG and ZERO high.
     - ``test_instage_clock_arc_agrees_in_a_legal_state``
     - closed
   * - 29
     - The precharge buffer's section stated that PCA rises after PC with no condition; with REQ at its
       max_transition, mismatch can make PCA rise first.
     - minor
     - The section states the REQ slew it holds at.
     - none; documents only
     - closed
