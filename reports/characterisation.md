# Characterisation

`make lib` characterises every cell with a function (the domino cells, ifr_cdone, ifr_outmux, ifr_ctree,
ifr_pcbuf, ifr_donesel, the six static gates, the inverters, buffers and the tie) at two corners and
writes
lib/ifripple__tt_025C_1v80.lib (tt, 25 °C, 1.80 V) and lib/ifripple__ss_100C_1v60.lib (ss, 100 °C,
1.60 V, the worst case). Each is simulated by ngspice on the netlist that `signoff extract` writes from
the layout, with the kit's device models (libs.tech/combined). The Verilog `specify` delays are the
middle entries of the ss tables, and the datasheets in docs/datasheets quote the middle entries of both.

## Method

| item | value |
|---|---|
| input slew, 20 to 80 % (ns) | 0.01, 0.05, 0.15, 0.4, 1.0 |
| output load (pF) | 0.001, 0.004, 0.012, 0.03, 0.06 |
| delay and slew thresholds | 50 %; 20 and 80 %, as sky130_fd_sc_hd |
| driver | a straight ramp |
| load on the outputs not measured | 1 fF |
| ngspice options | `reltol=1e-3 trtol=0.3 chgtol=1e-17`, trapezoidal, one thread |
| largest time step | 100 ps; the error control sets the step on every edge |
| time after each edge | 3 ns + twice the ramp + 100 ns a pF of load |
| device models | the FET models alone, cut from the kit's combined library at run time |

The arcs come from the cell's function, its `precharge` and `legal` conditions, and its declaration in
ifripple/cells.py, which puts every input of a domino cell but its clock in one of two lists.
`evaluate_inputs` may rise while PC is high (ifr_carry's operand and carry-in rails and ifr_logic's,
which come from other domino cells; ifr_instage's POS, NEG and ZERO; ifr_mdslice's LOG): each gets a
rise-only arc into every output it raises. `precharge_inputs` must settle while PC is low (ifr_instage's
D, a static signal not monotonic in the function): it gets a setup against PC rising and a hold against
PC falling. A domino cell also has arcs from PC, both edges. Each arc is first simulated in every side
state that its function and legal condition allow at 150 ps and 12 fF, and the full table is then taken
in the slowest state of each edge. The probe runs one deck a pin over the union of its arcs' side states,
every output at 12 fF; an arc with one side state needs none. States whose delays lie within 1 ps cannot
be told apart by delay, and of those the one that draws the most energy is taken, so that a rail firing
beside the measured one (ifr_carry's COF beside S when PCA is high) is not dropped by chance. One ngspice
deck holds one whole table (25 points in a `.control` loop): where one state is slowest on both edges the
pin moves up and back and both are measured; otherwise each edge has a deck of its own in which the pin
moves once, the way that gives that edge, as does a rise-only arc's. Decks run on one thread each, those
of all cells side by side up to the cores.

## Setup and hold

| item | value |
|---|---|
| input slew, both pins (ns) | 0.15 |
| load on every output (pF) | 0.001 |
| offsets swept | 0.6 ns down to -1.0 ns in 50 ps steps, then 2 ps steps across each boundary |
| works | a low output never leaves its rail by 10 % of VDD; a high one ends within 10 % of VDD |
| setup also needs | the last high output at 50 % no later than 10 % beyond its delay with the input 0.6 ns early |
| hold judges the high output | as PC crosses 50 % on its way down |

The setup is the least offset of the input's 50 % point before PC's from which every larger offset
works; the hold is the least offset after PC's fall from which every larger one works. Each is the
worst over the side states in which the input decides an output, for each edge of the input, and
Liberty holds it as a scalar `rise_constraint` and `fall_constraint` (`setup_rising`, `hold_falling`
on PC); the Verilog has `$setup` and `$hold` with the same figures. A negative figure is time on the
other side of the clock's edge. Where an input edge disturbs nothing down to -1.0 ns (an edge that can
only switch a stack off, once its output has evaluated), the figure is -1.0 ns, the end of the sweep.

signoff does not judge these: its arcs check notes every setup and hold of ifr_instage as "not
simulated, since no allowed input sequence shows them", since it moves a precharged cell's inputs only
while PC is low. They were compared once with a second simulation instead:
`tests/test_constraints.py::test_setup_agrees_with_a_plain_deck` sweeps the first setup of ifr_instage
(D rising, the first side state) on the schematic at tt, then runs plain decks with ngspice's own
`meas` at 5 ps either side of it: outside, the outputs keep to the function and the delay is within
10 % of the early one; inside, they do not. It passes in `make test`. It checks the characteriser's
sweep, not the Liberty: `tests/test_unsimulated_arcs.py::test_instage_constraint_holds_in_a_plain_deck`
judges the committed setup and hold of both edges at tt, as signoff would (Arcs signoff does not
simulate, below).

Energy is drawn from VPWR over the edge's window, less leakage (from the window's last tenth, by which
the output must have settled, or the run fails) and, on a rising output, less the load's CV²; rise plus fall is then the cell's own energy of a cycle. Pin
capacitance is charge over swing, averaged over up to six side states; leakage is given in up to six
states and as their mean. The grid is the same for every table; no points
were added at bends. The signoff arcs check, which compares each table with its own ngspice run at one
grid point and at sharp bends within 5 % or 2 ps, passes for every arc of the 22 cells at both
corners (`signoff run signoff/ifripple.toml --only logic,liberty,arcs` on the committed Liberty, signoff
1.6c, 2026-12-21); what it does not simulate is listed below (Arcs signoff does not simulate).

ngspice's default charge tolerance (chgtol 1e-14 C) is more than a few-fF node holds, so its error
control does not act on such nodes. The decks set chgtol 1e-17, under which the error control sets the
step on every edge and a 100 ps largest step suffices: each table lands within 1 % or 1 ps of a
converged run of the same deck (Gear, reltol 1e-4, chgtol 1e-18, 1 ps largest step), on the extracted
netlists and on the schematics (reports/simulation_cost.md gives the comparison and what the change
moved; `tests/test_char.py::test_table_corner_agrees_with_a_converged_run` holds it in `make test`).
The domino bench (`python -m ifripple.bench.domino`) steps at 2 ps at most with chgtol 1e-17;
`tests/test_domino_bench.py::test_options_agree_with_a_finer_run` holds its delays within 2 ps of a
0.5 ps, reltol 1e-5, chgtol 1e-19 run on the schematic of ifr_instage.

## State-holding cells

ifr_ctree holds a node: its function table gives the node IQ, where it is set (all inputs high) and
cleared (all low), and Z = IQ. The characteriser takes every input state with each level the node
can hold there, and times an input's edge from each such state in which it moves an output: for
ifr_ctree, each input's rise with the other three high and Z low, and its fall with the other three
low and Z high, one arc each. The deck moves the pin that way first and back afterwards, and only the
first edge is measured, since the output does not return; the node has no source, so the measured
output is set to its starting rail by `.ic` for the operating point and released as the run starts.
Leakage is taken in six held states, in one deck for each level of the node, which `.nodeset` on the
output leads the operating point to; the output's level is read back after each point, and a state
that lands on the other level fails the run.

Liberty holds the node as a `statetable` with one row an input state, set (H), cleared (L) or held
(N), and the output as its `state_function` and `internal_node`. Each arc is a timing group with a
`when` and `sdf_cond` of the other inputs and only the edge it times, and internal_power with the same
`when`; each leakage state names the node by the output that shows it (`... & Z`). OpenSTA reads this
with no warning and Yosys with `read_liberty -lib`. The Verilog model sets and clears a register on
the same conditions and holds it otherwise. signoff's liberty, logic and arcs checks pass ifr_ctree at
tt and ss (`signoff run signoff/ifripple.toml -j 2 --only liberty,logic,arcs` with its group added to
copies of the committed libraries): its logic check walks 169 steps of the inputs through both levels
of the node against the Liberty and the Verilog, and its arcs check simulates each arc from the state
its `when` gives, with Z at the other rail.

## Output limits

An output's max_capacitance is the load at which its slowest edge, over every arc into it and every input
slew of the grid, reaches the library's max_transition (1.0 ns, the grid's largest slew), interpolated
between grid loads and rounded down to 0.1 fF; it is never more than the cell's stated limit (ifr_carry's
COT and COF, 20 fF, doc/cells.md). The datasheets give it beside the input capacitances.

The inverter test in tests/test_char.py checks the energy convention: one cycle of a kit-device
inverter with a lumped 1.5 fF at its output and 50 fF of load draws C·V² within 25 %. That netlist is
a test case in tests/cases/char, not an extraction; the same check on the extracted ifr_inv_1, against
the capacitance of its extracted output node, is not made yet.

## CPU time

The ngspice seconds of each cell (wall time of each one-thread run, summed), from the characterisation
stage of `.ci/run` on a clean clone of b2e2f83 pinned to two cores (`taskset -c 0,1`, 2026-12-21), one
corner after the other, two runs at a time; the Liberty it wrote equals the committed one (signoff's
rebuilt check, 107 of 107):

| cell | tt (s) | ss (s) |
|---|---|---|
| ifr_cdone | 4 | 6 |
| ifr_instage | 177 | 168 |
| ifr_mdslice | 76 | 77 |
| ifr_carry | 303 | 261 |
| ifr_logic | 25 | 32 |
| ifr_outmux | 5 | 6 |
| ifr_ctree | 19 | 21 |
| ifr_nand2_1 | 2 | 3 |
| ifr_nor2_1 | 3 | 3 |
| ifr_nand3_1 | 5 | 6 |
| ifr_nor3_1 | 6 | 6 |
| ifr_aoi21_1 | 5 | 7 |
| ifr_oai21_1 | 5 | 6 |
| ifr_inv_1 | 1 | 1 |
| ifr_inv_2 | 1 | 1 |
| ifr_inv_4 | 1 | 2 |
| ifr_buf_1 | 1 | 1 |
| ifr_buf_2 | 2 | 2 |
| ifr_buf_4 | 3 | 2 |
| ifr_tie | 0 | 0 |
| ifr_pcbuf | 19 | 20 |
| ifr_donesel | 24 | 23 |
| all | 687 | 654 |

The stage took 1370 CPU seconds (22.8 minutes, user and system, Python's own included) and 696 s of wall
time, against the plan's 50 CPU minutes for both corners. The six static gates take 57 s of it; ifr_carry
and ifr_instage two thirds. The least pulse widths of the four domino cells (min_pulse_width_high and
_low on PC, and on ifr_carry's PCA) are in the domino cells' figures: a ranking pulse in each side state
of the clock, then six steps of bisection on the slowest. `make check` runs all of it again, into
build/lib. reports/simulation_cost.md has the other runs.

## Arcs signoff does not simulate

signoff's arcs check moves a precharged cell's inputs only in orders that its `precharge` and `legal`
conditions allow, and notes what no such order shows as "not simulated, since no allowed input sequence
shows them". Run on the committed Liberty (signoff 1.6c, its logic, liberty and arcs checks; report in
build/signoff/ifripple/report.json), it leaves out the following, at tt and ss alike:

| cell | left out | signoff's note |
|---|---|---|
| ifr_carry | the rise of COT from AT, AF, BT, BF and CIT, and of COF from AT, AF, BT, BF and CIF: ten arcs, their delay, slew and energy | not simulated |
| ifr_instage | setup and hold of D on PC, D rising and falling | not simulated |
| ifr_tie | its leakage, the cell's only figure | no Liberty arc to simulate |
| ifr_instage, ifr_carry, ifr_logic, ifr_mdslice | min_pulse_width_high and min_pulse_width_low on PC (and ifr_carry's PCA) | entry types that are not simulated: min_pulse_width |

The tap and fill cells have no Liberty. signoff's energy items take one pin an output (PC or PCA in
the domino cells), so the energy of the evaluate inputs' arcs is not judged by it either; of those, only
the two arcs below are compared here.

tests/test_unsimulated_arcs.py compares each kind once with plain ngspice decks on the netlists that
`signoff extract` writes; the test compiles the sticks and extracts them into its own folder, since
`make check` runs the tests before it builds the layouts. The decks take the characteriser's straight
ramp, thresholds and loads (1 fF on the outputs not measured), with Gear at reltol 1e-4, chgtol 1e-17
and a 10 ps largest step. An arc's deck starts in precharge with every input low and raises PC, then
PCA, then the side inputs that are high in the state, then the pin, and checks every output's level
before the pin rises and after; the characteriser holds the side inputs from the operating point
instead. As signoff would take them, delay and slew must lie within 5 % or 2 ps of the table in the
slowest side state, and energy within a factor of 1.35. A constraint must work at its figure in every
side state, and be disturbed in some state 30 % short of it (the figure less 30 % of its size), by the
characteriser's definition of working (Setup and hold, above).

| kind | stands in for | test | case |
|---|---|---|---|
| operand to carry | the eight arcs from AT, AF, BT and BF | `test_operand_to_carry_agrees_with_a_plain_deck` | AT to COT, tt, 50 ps, 4 fF, four side states |
| carry in to carry | CIT to COT, CIF to COF | `test_carry_in_to_carry_agrees_with_a_plain_deck` | CIF to COF, ss, 400 ps, 12 fF, two side states |
| setup | D's setup on PC, both edges | `test_instage_constraint_holds_in_a_plain_deck[setup_rising]` | tt, two side states |
| hold | D's hold on PC, both edges | `test_instage_constraint_holds_in_a_plain_deck[hold_falling]` | tt, two side states |
| leakage of a cell with no arc | ifr_tie | `test_tie_leakage_agrees_with_a_plain_deck` | ss, operating point; within half the Liberty's last digit (0.5 fW) |
| pulse width | the least high and low pulse on PC of the four domino cells | tests/test_pulse_widths.py, against the domino bench's deck | ifr_logic, AND case, schematic, tt |

All pass (`.venv/bin/python -m pytest -q -s tests/test_unsimulated_arcs.py` on the committed Liberty, about
17 CPU seconds with the extraction):

| case | Liberty | plain decks |
|---|---|---|
| AT to COT, delay | 468.8 ps | 462.4 ps (the four states: 426.4, 450.7, 450.7, 462.4) |
| AT to COT, slew | 66.0 ps | 63.9 ps |
| AT to COT, energy | 85.0 fJ | 85.8 fJ |
| CIF to COF, delay | 379.2 ps | 379.2 ps (379.1 in the other state) |
| CIF to COF, slew | 124.8 ps | 125.1 ps |
| CIF to COF, energy | 34.1 fJ | 34.2 fJ |
| setup, D rising | -46.0 ps | works in 2 of 2 states; at -59.8 ps, in 1 |
| setup, D falling | 46.0 ps | works in 2 of 2; at 32.2 ps, in 0 |
| hold, D rising | -124.0 ps | works in 2 of 2; at -161.2 ps, in 0 |
| hold, D falling | -242.0 ps | works in 2 of 2; at -314.6 ps, in 0 |
| ifr_tie leakage, ss | 0.000000 nW | 0.067 fW |

The same file holds `test_instage_clock_arc_agrees_in_a_legal_state`, an arc that signoff does simulate:
ifr_instage's PC rising to T at tt, 150 ps and 12 fF, with D low and NEG high, the slowest state that
the cell's legal condition allows for it, is 356.7 ps in the Liberty and 356.8 ps in the plain deck.

AT to COT is slowest with BT and CIT high: through the generate stack, with XF and S firing beside COT.
Each kind is compared at one point and one corner: the other seven operand arcs, CIT to COT, and the
setup and hold at ss are simulated only by the characteriser.

## Against the kit

At tt, an input slew of 150 ps and a load of 12 fF, from `python -m ifripple.char.compare --corner tt
ifr_instage sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1 ifr_cdone sky130_fd_sc_hd__or2_1`. Each
figure is the worst arc into any output, interpolated in the Liberty tables; cycle energy is the largest
rise plus fall of one arc.

| cell | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | cycle energy (fJ) |
|---|---|---|---|---|---|---|
| ifr_instage | 61.00 | 379.9 | 373.0 | 179.8 | 137.8 | 57.2 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 309.3 | 233.8 | 284.6 | 108.4 | 16.6 |
| sky130_fd_sc_hd__xnor2_1 | 8.76 | 325.1 | 217.3 | 305.2 | 113.8 | 25.7 |
| ifr_cdone | 11.73 | 188.8 | 238.8 | 129.8 | 102.2 | 24.0 |
| sky130_fd_sc_hd__or2_1 | 6.26 | 181.3 | 309.4 | 123.3 | 90.7 | 19.6 |

ifr_instage makes both rails of an operand that may be passed, inverted or forced to zero, which takes
an xor2_1 and an xnor2_1 (and more) in static logic; against the pair its area is 3.5 times. Its worst
rising arc at this load is 23 % slower than xor2_1's, and its cycle energy, which includes its one foot
and both precharge pfets on PC, is 1.35 times the pair's.

### Static cells

Each static cell is set beside the kit's cell of the same function and drive, pin for pin as
ifripple/char/kit.py pairs them:

| ours | kit's | pins, ours to the kit's |
|---|---|---|
| ifr_inv_1, ifr_inv_2, ifr_inv_4 | sky130_fd_sc_hd__inv_1, inv_2, inv_4 | A to A, Y to Y |
| ifr_buf_1, ifr_buf_2, ifr_buf_4 | sky130_fd_sc_hd__buf_1, buf_2, buf_4 | A to A, Y to X |
| ifr_tie | sky130_fd_sc_hd__conb_1 | HI to HI, LO to LO |

`python -m ifripple.char.compare --pairs` reads both Liberty files at an input slew of 150 ps and a load
of four times the kit cell's input `capacitance` as the kit's Liberty of that corner states it, the
same load for both sides and in both comparisons below. Delays and slews are the worst arc, interpolated
bilinearly in each Liberty's tables; cycle energy is rise plus fall internal energy of one arc at that
point; leakage is the mean of the Liberty's leakage states. A pin, a figure or a unit that one side
lacks stops the command.

The cells are compared twice. First against the kit's Liberty. Then against the kit's cells as our
characteriser measures them on the netlists that `signoff extract` writes from the kit's layouts, with
the same models, extraction and method as ours: that is the fair comparison. The two differ on the
kit's own cells: the kit's inv_1 at tt, 150 ps and 12 fF, rises in 174.8 ps by our characteriser and in
146.5 ps by its Liberty, and falls in 102.1 against 102.9 ps (see Kit cells as a test, below).

The runs, at tt and again at ss (`--corner ss`, `_ss` files):

```
signoff extract signoff/ifripple.toml ifr_inv_1 ifr_inv_2 ifr_inv_4 ifr_buf_1 ifr_buf_2 ifr_buf_4 ifr_tie \
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 \
    sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__conb_1
python -m ifripple.char --corner tt --jobs 2 -o build/lib_tt_static.lib \
    ifr_inv_1 ifr_inv_2 ifr_inv_4 ifr_buf_1 ifr_buf_2 ifr_buf_4 ifr_tie
python -m ifripple.char --corner tt --jobs 2 --work build/char_kit \
    --library sky130_fd_sc_hd_by_ifripple__tt_025C_1v80 -o build/lib_kit_tt.lib \
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 \
    sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__conb_1
python -m ifripple.char.compare --pairs --corner tt --ours build/lib_tt_static.lib \
    --kit build/lib_kit_tt.lib ifr_inv_1 ifr_inv_2 ifr_inv_4 ifr_buf_1 ifr_buf_2 ifr_buf_4 ifr_tie
python -m ifripple.char.compare --pairs --corner tt --ours build/lib_tt_static.lib \
    ifr_inv_1 ifr_inv_2 ifr_inv_4 ifr_buf_1 ifr_buf_2 ifr_buf_4 ifr_tie
```

build/lib_tt_static.lib and build/lib_ss_static.lib hold our seven cells with the inverters as resized
below; its buffers and tie carry the same figures as the committed Liberty, and once the inverters are
merged into lib/, the same commands without `--ours` give these tables. The kit's seven cells took 181 s
of ngspice at tt and 195 s at ss, two runs at a time.

Against the kit's cells by our characteriser, tt:

| cell | load (fF) | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | cycle energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ifr_inv_1 | 9.21 | 7.04 | 133.0 | 85.4 | 113.4 | 63.1 | 2.67 | 6.90 | 201.73 |
| sky130_fd_sc_hd__inv_1 | 9.21 | 3.75 | 153.8 | 88.4 | 117.1 | 64.9 | 2.36 | 5.80 | 4.70 |
| ours / kit | | 1.875 | 0.865 | 0.967 | 0.968 | 0.972 | 1.129 | 1.190 | 42.953 |
| ifr_inv_2 | 17.84 | 7.04 | 128.5 | 78.2 | 107.4 | 60.8 | 4.52 | 11.65 | 316.02 |
| sky130_fd_sc_hd__inv_2 | 17.84 | 3.75 | 148.6 | 84.6 | 110.9 | 63.8 | 4.59 | 8.63 | 9.39 |
| ours / kit | | 1.875 | 0.865 | 0.924 | 0.969 | 0.953 | 0.985 | 1.350 | 33.652 |
| ifr_inv_4 | 36.02 | 9.38 | 129.9 | 77.0 | 108.8 | 61.9 | 9.11 | 18.08 | 621.86 |
| sky130_fd_sc_hd__inv_4 | 36.02 | 6.26 | 149.8 | 85.5 | 112.4 | 65.9 | 9.40 | 17.62 | 18.78 |
| ours / kit | | 1.500 | 0.867 | 0.900 | 0.968 | 0.939 | 0.969 | 1.026 | 33.109 |
| ifr_buf_1 | 8.41 | 9.38 | 158.8 | 160.5 | 114.5 | 59.5 | 2.60 | 20.42 | 260.09 |
| sky130_fd_sc_hd__buf_1 | 8.41 | 3.75 | 169.3 | 170.0 | 128.3 | 59.1 | 2.17 | 16.99 | 9.23 |
| ours / kit | | 2.500 | 0.938 | 0.944 | 0.893 | 1.008 | 1.199 | 1.202 | 28.179 |
| ifr_buf_2 | 6.91 | 11.73 | 124.9 | 150.6 | 49.1 | 33.8 | 2.89 | 34.14 | 580.19 |
| sky130_fd_sc_hd__buf_2 | 6.91 | 5.00 | 144.3 | 187.1 | 52.1 | 37.1 | 1.90 | 28.22 | 13.95 |
| ours / kit | | 2.344 | 0.865 | 0.805 | 0.943 | 0.911 | 1.520 | 1.210 | 41.591 |
| ifr_buf_4 | 9.60 | 16.42 | 125.9 | 160.8 | 42.4 | 32.7 | 3.47 | 61.43 | 1054.66 |
| sky130_fd_sc_hd__buf_4 | 9.60 | 7.51 | 142.6 | 195.0 | 42.8 | 35.8 | 2.56 | 51.99 | 23.48 |
| ours / kit | | 2.188 | 0.883 | 0.825 | 0.991 | 0.914 | 1.355 | 1.181 | 44.921 |
| ifr_tie | – | 7.04 | – | – | – | – | – | – | 0.00 |
| sky130_fd_sc_hd__conb_1 | – | 3.75 | – | – | – | – | – | – | 0.00 |
| ours / kit | | 1.875 | – | – | – | – | – | – | – |

The same at ss:

| cell | load (fF) | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | cycle energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ifr_inv_1 | 8.96 | 7.04 | 157.7 | 115.4 | 137.0 | 76.6 | 2.62 | 5.80 | 1153.13 |
| sky130_fd_sc_hd__inv_1 | 8.96 | 3.75 | 190.4 | 119.0 | 152.2 | 79.9 | 2.31 | 4.98 | 7.73 |
| ours / kit | | 1.875 | 0.828 | 0.970 | 0.900 | 0.959 | 1.133 | 1.165 | 149.176 |
| ifr_inv_2 | 17.82 | 7.04 | 152.1 | 107.1 | 128.9 | 72.4 | 4.41 | 9.85 | 1518.86 |
| sky130_fd_sc_hd__inv_2 | 17.82 | 3.75 | 184.8 | 116.3 | 145.3 | 78.3 | 4.46 | 7.44 | 11.91 |
| ours / kit | | 1.875 | 0.823 | 0.921 | 0.887 | 0.925 | 0.987 | 1.323 | 127.565 |
| ifr_inv_4 | 35.89 | 9.38 | 152.2 | 105.4 | 129.9 | 71.9 | 8.82 | 15.22 | 3004.44 |
| sky130_fd_sc_hd__inv_4 | 35.89 | 6.26 | 185.9 | 117.0 | 146.3 | 78.8 | 9.09 | 15.20 | 23.81 |
| ours / kit | | 1.500 | 0.819 | 0.900 | 0.887 | 0.913 | 0.970 | 1.001 | 126.174 |
| ifr_buf_1 | 8.24 | 9.38 | 218.3 | 212.4 | 149.8 | 88.2 | 2.58 | 16.63 | 1704.92 |
| sky130_fd_sc_hd__buf_1 | 8.24 | 3.75 | 242.0 | 228.3 | 176.6 | 89.2 | 2.14 | 13.90 | 11.93 |
| ours / kit | | 2.500 | 0.902 | 0.930 | 0.848 | 0.989 | 1.209 | 1.196 | 142.934 |
| ifr_buf_2 | 6.76 | 11.73 | 169.9 | 193.1 | 63.4 | 47.3 | 2.85 | 27.71 | 3357.56 |
| sky130_fd_sc_hd__buf_2 | 6.76 | 5.00 | 208.3 | 253.3 | 72.1 | 53.8 | 1.86 | 22.92 | 16.92 |
| ours / kit | | 2.344 | 0.816 | 0.762 | 0.879 | 0.879 | 1.532 | 1.209 | 198.437 |
| ifr_buf_4 | 9.66 | 16.42 | 169.7 | 205.2 | 54.9 | 45.6 | 3.43 | 49.97 | 5678.61 |
| sky130_fd_sc_hd__buf_4 | 9.66 | 7.51 | 197.6 | 259.6 | 59.9 | 50.9 | 2.51 | 42.22 | 31.54 |
| ours / kit | | 2.188 | 0.859 | 0.790 | 0.915 | 0.897 | 1.365 | 1.184 | 180.030 |
| ifr_tie | – | 7.04 | – | – | – | – | – | – | 0.00 |
| sky130_fd_sc_hd__conb_1 | – | 3.75 | – | – | – | – | – | – | 0.00 |
| ours / kit | | 1.875 | – | – | – | – | – | – | – |

Against the kit's Liberty, ours over the kit's (our figures as above; the command prints the kit's
rows too):

| cell, corner | area | rise delay | fall delay | rise slew | fall slew | input capacitance | cycle energy | leakage |
|---|---|---|---|---|---|---|---|---|
| ifr_inv_1, tt | 1.875 | 1.021 | 0.927 | 1.184 | 0.969 | 1.158 | 1.292 | 37.871 |
| ifr_inv_2, tt | 1.875 | 0.960 | 0.935 | 1.092 | 0.967 | 1.014 | 1.457 | 74.395 |
| ifr_inv_4, tt | 1.500 | 0.880 | 0.902 | 0.963 | 0.947 | 1.011 | 1.062 | 139.345 |
| ifr_buf_1, tt | 2.500 | 1.053 | 1.020 | 1.044 | 1.028 | 1.239 | 1.289 | 220.230 |
| ifr_buf_2, tt | 2.344 | 0.877 | 0.873 | 1.044 | 0.993 | 1.673 | 1.308 | 147.475 |
| ifr_buf_4, tt | 2.188 | 0.880 | 0.872 | 0.999 | 0.980 | 1.445 | 1.279 | 219.505 |
| ifr_tie, tt | 1.875 | – | – | – | – | – | – | 0.000 |
| ifr_inv_1, ss | 1.875 | 0.944 | 0.802 | 1.025 | 0.796 | 1.167 | 1.190 | 0.286 |
| ifr_inv_2, ss | 1.875 | 0.843 | 0.771 | 0.903 | 0.815 | 0.989 | 1.393 | 0.332 |
| ifr_inv_4, ss | 1.500 | 0.756 | 0.758 | 0.775 | 0.759 | 0.983 | 1.008 | 0.492 |
| ifr_buf_1, ss | 2.500 | 0.855 | 0.867 | 0.863 | 0.812 | 1.253 | 1.254 | 0.388 |
| ifr_buf_2, ss | 2.344 | 0.734 | 0.681 | 0.838 | 0.763 | 1.690 | 1.253 | 0.597 |
| ifr_buf_4, ss | 2.188 | 0.714 | 0.712 | 0.779 | 0.803 | 1.422 | 1.235 | 0.818 |
| ifr_tie, ss | 1.875 | – | – | – | – | – | – | 0.000 |

In the fair comparison every one of our cells drives its load at least as fast as the kit's at both
corners: every delay and slew is shorter, by 0.9 to 24 %, but for ifr_buf_1's falling slew at tt, 59.5
against 59.1 ps (0.8 % longer). Its output node carries more wiring than the kit's buf_1 (0.52 against
0.36 fF in the extraction) and larger drains (0.49 against 0.34 µm² of diffusion), which its 0.55 µm
nfet, against the kit's 0.52, does not quite make up; at 0.8 % it was left as drawn.

The inverters were resized for this comparison. As first drawn (pfets 0.76, 1.52 and 2 x 1.52 µm),
their rising delays at tt were 6.5 to 8.1 % shorter than the kit's in the fair comparison, but their
rising slews 5.6, 7.5 and 4.3 % longer (123.6 against 117.1 ps for ifr_inv_1): our pfet_01v8 has a lower
threshold than the kit's pfet_01v8_hvt, so it starts to conduct earlier in the falling input ramp and
the output rises over more of the ramp. The pfets are now 0.86, 1.76 and 2 x 1.70 µm in the same
outlines; their rising slews are 3.1 to 3.2 % shorter than the kit's at tt, at a cost of 3.9 to 5.4 %
more input capacitance and 3.2 to 5.2 % more cycle energy than before.

Against the kit's Liberty, ours look slower where the kit's Liberty is faster than the models give the
kit's own layout: on rising edges, and on a buffer's falling output, whose first stage rises. At tt,
ifr_inv_1's rising delay by 2.1 % and slew by 18 %, ifr_inv_2's rising slew by 9.2 %, ifr_buf_1's delays
by 5.3 and 2.0 % and slews by 4.4 and 2.8 %, ifr_buf_2's rising slew by 4.4 %; at ss only ifr_inv_1's
rising slew, by 2.5 %. Each of these is faster than the kit's cell in the fair comparison.

Our cells are 1.5 to 2.5 times the kit's area (a 5.10 µm row against 2.72 µm), and draw 1.03 to 1.35
times its cycle energy at tt. The buffers' inputs are 1.2 to 1.5 times the kit's, since their first
stage is a finger of the output stage's width. Leakage is 28 to 45 times the kit's at tt and 126 to 198
times at ss in the fair comparison, from the state with the pfet off: ifr_inv_1 with A high leaks
400 pW at tt where the kit's inv_1, with a pfet_01v8_hvt, leaks 5.9 pW. The kit's Liberty gives far
more leakage at ss than our characteriser finds on the kit's layout (4.03 nW against 7.7 pW for inv_1);
that difference was not looked into. ifr_tie and conb_1 both leak under 0.5 fW in our characterisation,
the Liberty's last digit; the kit's Liberty gives conb_1 3.24 pW at tt.

### Static gates

The six gates beside the kit's `_1` gates, pin for pin (A, B, C to A, B, C; A1, A2, B1 to A1, A2, B1; Y to
Y): ifr_nand2_1 and nand2_1, ifr_nor2_1 and nor2_1, ifr_nand3_1 and nand3_1, ifr_nor3_1 and nor3_1,
ifr_aoi21_1 and a21oi_1, ifr_oai21_1 and o21ai_1. Our Liberty is the committed one; the kit's gates were
characterised by our characteriser on the netlists of `signoff extract` (2026-12-21), as for the
cells above:

```
signoff extract signoff/ifripple.toml sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
    sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1
python -m ifripple.char --corner tt --jobs 6 --work build/char_kit \
    --library sky130_fd_sc_hd_by_ifripple__tt_025C_1v80 -o build/lib_kit_tt.lib \
    sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor3_1 \
    sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1
python -m ifripple.char.compare --pairs --corner tt --kit build/lib_kit_tt.lib \
    ifr_nand2_1 ifr_nor2_1 ifr_nand3_1 ifr_nor3_1 ifr_aoi21_1 ifr_oai21_1
python -m ifripple.char.compare --pairs --corner tt \
    ifr_nand2_1 ifr_nor2_1 ifr_nand3_1 ifr_nor3_1 ifr_aoi21_1 ifr_oai21_1
```

and the same at ss (`--corner ss`, `_ss` files, `ss_100C_1v60`). The kit's six gates took 29.0 s of
ngspice at tt and 28.2 s at ss, six runs at a time.

Against the kit's gates by our characteriser, tt:

| cell | load (fF) | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | cycle energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ifr_nand2_1 | 9.30 | 9.38 | 160.9 | 72.6 | 130.7 | 58.0 | 3.39 | 16.32 | 204.12 |
| sky130_fd_sc_hd__nand2_1 | 9.30 | 3.75 | 167.7 | 116.6 | 127.9 | 92.3 | 2.29 | 9.96 | 6.78 |
| ours / kit | | 2.500 | 0.959 | 0.623 | 1.022 | 0.628 | 1.480 | 1.639 | 30.096 |
| ifr_nor2_1 | 9.49 | 9.38 | 147.8 | 103.6 | 127.1 | 68.3 | 3.37 | 17.26 | 224.27 |
| sky130_fd_sc_hd__nor2_1 | 9.49 | 3.75 | 255.8 | 98.2 | 240.1 | 67.9 | 2.31 | 10.58 | 6.71 |
| ours / kit | | 2.500 | 0.578 | 1.056 | 0.529 | 1.007 | 1.460 | 1.631 | 33.436 |
| ifr_nand3_1 | 9.58 | 11.73 | 183.8 | 92.6 | 151.3 | 73.3 | 3.30 | 24.58 | 205.58 |
| sky130_fd_sc_hd__nand3_1 | 9.58 | 5.00 | 185.6 | 155.9 | 145.8 | 134.1 | 2.25 | 15.79 | 8.27 |
| ours / kit | | 2.344 | 0.990 | 0.594 | 1.038 | 0.546 | 1.465 | 1.557 | 24.852 |
| ifr_nor3_1 | 9.76 | 11.73 | 219.5 | 114.3 | 203.4 | 76.3 | 3.28 | 27.09 | 150.06 |
| sky130_fd_sc_hd__nor3_1 | 9.76 | 5.00 | 396.8 | 106.7 | 401.1 | 73.8 | 2.34 | 16.89 | 8.13 |
| ours / kit | | 2.344 | 0.553 | 1.071 | 0.507 | 1.034 | 1.402 | 1.604 | 18.450 |
| ifr_aoi21_1 | 9.41 | 11.73 | 183.5 | 89.7 | 147.0 | 64.3 | 4.27 | 30.50 | 292.37 |
| sky130_fd_sc_hd__a21oi_1 | 9.41 | 5.00 | 283.9 | 129.7 | 254.7 | 98.3 | 2.35 | 15.06 | 7.82 |
| ours / kit | | 2.344 | 0.646 | 0.691 | 0.577 | 0.654 | 1.817 | 2.025 | 37.382 |
| ifr_oai21_1 | 9.84 | 11.73 | 187.3 | 91.2 | 155.2 | 63.2 | 4.29 | 29.83 | 255.85 |
| sky130_fd_sc_hd__o21ai_1 | 9.84 | 5.00 | 290.6 | 130.0 | 269.2 | 98.8 | 2.30 | 14.68 | 7.48 |
| ours / kit | | 2.344 | 0.645 | 0.702 | 0.576 | 0.640 | 1.860 | 2.031 | 34.198 |

The same at ss:

| cell | load (fF) | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) | cycle energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ifr_nand2_1 | 9.31 | 9.38 | 195.4 | 105.7 | 165.7 | 72.8 | 3.32 | 13.50 | 1159.44 |
| sky130_fd_sc_hd__nand2_1 | 9.31 | 3.75 | 212.0 | 170.0 | 172.3 | 138.1 | 2.24 | 8.31 | 9.21 |
| ours / kit | | 2.500 | 0.922 | 0.622 | 0.962 | 0.527 | 1.479 | 1.624 | 125.842 |
| ifr_nor2_1 | 9.52 | 9.38 | 184.0 | 139.9 | 160.3 | 89.3 | 3.32 | 14.71 | 1255.34 |
| sky130_fd_sc_hd__nor2_1 | 9.52 | 3.75 | 354.1 | 132.1 | 345.1 | 87.1 | 2.26 | 8.81 | 9.63 |
| ours / kit | | 2.500 | 0.520 | 1.059 | 0.465 | 1.025 | 1.472 | 1.670 | 130.411 |
| ifr_nand3_1 | 9.60 | 11.73 | 225.2 | 140.2 | 194.9 | 101.8 | 3.23 | 20.13 | 1161.40 |
| sky130_fd_sc_hd__nand3_1 | 9.60 | 5.00 | 236.9 | 246.4 | 199.0 | 222.4 | 2.21 | 12.98 | 11.11 |
| ours / kit | | 2.344 | 0.951 | 0.569 | 0.979 | 0.458 | 1.464 | 1.551 | 104.567 |
| ifr_nor3_1 | 9.80 | 11.73 | 286.0 | 154.3 | 271.4 | 105.0 | 3.24 | 23.01 | 875.14 |
| sky130_fd_sc_hd__nor3_1 | 9.80 | 5.00 | 573.5 | 142.8 | 586.6 | 97.5 | 2.29 | 13.97 | 11.54 |
| ours / kit | | 2.344 | 0.499 | 1.081 | 0.463 | 1.077 | 1.412 | 1.647 | 75.854 |
| ifr_aoi21_1 | 9.46 | 11.73 | 232.0 | 127.5 | 190.8 | 85.0 | 4.18 | 25.73 | 1642.41 |
| sky130_fd_sc_hd__a21oi_1 | 9.46 | 5.00 | 394.4 | 189.5 | 366.3 | 151.8 | 2.30 | 12.39 | 11.26 |
| ours / kit | | 2.344 | 0.588 | 0.673 | 0.521 | 0.560 | 1.814 | 2.077 | 145.823 |
| ifr_oai21_1 | 9.84 | 11.73 | 236.2 | 131.9 | 201.9 | 82.4 | 4.22 | 25.07 | 1346.20 |
| sky130_fd_sc_hd__o21ai_1 | 9.84 | 5.00 | 404.1 | 194.5 | 385.6 | 152.0 | 2.26 | 12.05 | 10.67 |
| ours / kit | | 2.344 | 0.584 | 0.678 | 0.523 | 0.542 | 1.867 | 2.080 | 126.123 |

Against the kit's Liberty, ours over the kit's:

| cell, corner | area | rise delay | fall delay | rise slew | fall slew | input capacitance | cycle energy | leakage |
|---|---|---|---|---|---|---|---|---|
| ifr_nand2_1, tt | 2.500 | 1.082 | 0.646 | 1.217 | 0.668 | 1.459 | 1.865 | 96.376 |
| ifr_nor2_1, tt | 2.500 | 0.680 | 1.065 | 0.657 | 1.000 | 1.420 | 1.685 | 113.859 |
| ifr_nand3_1, tt | 2.344 | 1.074 | 0.640 | 1.163 | 0.602 | 1.377 | 1.705 | 200.098 |
| ifr_nor3_1, tt | 2.344 | 0.627 | 1.064 | 0.608 | 1.007 | 1.345 | 1.703 | 162.204 |
| ifr_aoi21_1, tt | 2.344 | 0.680 | 0.716 | 0.625 | 0.678 | 1.814 | 2.070 | 176.973 |
| ifr_oai21_1, tt | 2.344 | 0.735 | 0.687 | 0.687 | 0.607 | 1.743 | 2.110 | 244.434 |
| ifr_nand2_1, ss | 2.500 | 0.962 | 0.496 | 1.012 | 0.418 | 1.426 | 1.827 | 0.511 |
| ifr_nor2_1, ss | 2.500 | 0.543 | 0.884 | 0.500 | 0.852 | 1.396 | 1.663 | 0.593 |
| ifr_nand3_1, ss | 2.344 | 0.937 | 0.451 | 0.958 | 0.367 | 1.344 | 1.708 | 0.903 |
| ifr_nor3_1, ss | 2.344 | 0.492 | 0.901 | 0.473 | 0.863 | 1.322 | 1.715 | 0.746 |
| ifr_aoi21_1, ss | 2.344 | 0.558 | 0.535 | 0.503 | 0.445 | 1.767 | 2.099 | 0.799 |
| ifr_oai21_1, ss | 2.344 | 0.590 | 0.518 | 0.538 | 0.400 | 1.715 | 2.137 | 0.606 |

In the fair comparison our gates are faster on the edge that goes through a stack, by 30 to 50 %, as
their stacked devices are twice as wide: the falls of ifr_nand2_1 and ifr_nand3_1, the rises of
ifr_nor2_1 and ifr_nor3_1, and both edges of the AOI and OAI gates, whose stacks are on both sides. The
edge through a single device is much the same as the kit's or slower: ifr_nand2_1 and ifr_nand3_1 rise
1 to 8 % faster than the kit's, but ifr_nor2_1 falls 5.6 % slower at tt
and 5.9 % at ss, and ifr_nor3_1 7.1 % and 8.1 % slower, as their 0.70 um nfets drive an output that
carries the drains of 1.72 um pfets. The price is input capacitance, 1.40 to 1.87 times the kit's, cycle
energy 1.55 to 2.08 times, and area 2.34 to 2.50 times (the 5.10 um row against 2.72 um, and a site more).
Leakage is 18 to 146 times the kit's by our characteriser, as our pfets are pfet_01v8 where the kit's are
pfet_01v8_hvt; the kit's own Liberty states leakage that our characteriser does not reproduce on its
cells (against its Liberty, ours is 96 to 244 times at tt and 0.5 to 0.9 times at ss).

### Kit cells as a test of the characteriser

`tests/test_char_kit.py::test_falling_delays_agree_with_the_kit` extracts sky130_fd_sc_hd__inv_1 and
sky130_fd_sc_hd__nor2_1 with `signoff extract --to` into the test's own folder and measures their arcs
(inv_1 A to Y; nor2_1 A to Y and B to Y, the other input low) at tt at nine points of the kit's own
grid, so that the kit's figures need no interpolation: input slews 53, 122 and 282 ps, loads 3.6, 9.5
and 25 fF. The median error of the 27 falling delays against the kit's Liberty must be within 5 %. In
the run that passed it was -1.5 % (1.6 % unsigned), and the rising delays, printed but not judged,
+19.9 %. It takes about 22 s of CPU, extraction included.
