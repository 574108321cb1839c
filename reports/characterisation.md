# Characterisation

`make lib` characterises every cell with a function (the domino cells, ifr_cdone, ifr_outmux, the
inverters, buffers and the tie) at two corners and writes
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
| largest time step | 3 ps + 0.6 ps a fF of load, at most 50 ps |
| time after each edge | 2 ns + twice the ramp + 100 ns a pF of load |

The arcs come from the cell's function, its `precharge` and `legal` conditions, and its declaration in
ifripple/cells.py, which puts every input of a domino cell but its clock in one of two lists.
`evaluate_inputs` may rise while PC is high (ifr_carry's operand and carry-in rails, which come from other
domino cells, its ADD and ifr_mdslice's LOG): each gets a rise-only arc into every output it raises.
`precharge_inputs` must settle while PC is low (ifr_instage's D, INV and ZERO, which are static signals and
not monotonic in the function): each gets a setup against PC rising and a hold against PC falling. A
domino cell also has arcs from PC, both edges. Each arc is first simulated in every side state that its
function allows at 150 ps and 12 fF, and the full table is then taken in the slowest state of each edge.
One ngspice deck holds one whole table (25 points in a `.control` loop), runs on one thread, and the
decks of all cells run side by side up to the cores.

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
10 % of the early one; inside, they do not. It passes in `make test`.

Energy is drawn from VPWR over the edge's window, less leakage (from the window's last tenth) and, on a
rising output, less the load's CV²; rise plus fall is then the cell's own energy of a cycle. Pin
capacitance is charge over swing, averaged over up to six side states; leakage is given in up to six
states and as their mean. No built cell holds state, so the characteriser has no state-holding arcs yet
(ifr_ctree will need them; signoff/pending lists it). The grid is the same for every table; no points
were added at bends. The signoff arcs check, which compares each table with its own ngspice run at one
grid point and at sharp bends within 5 % or 2 ps, passes for every arc of the four cells at both
corners (`make check`, signoff 1.6c).

The time step matters to slews: with a 50 ps step everywhere, ngspice's error control let steps grow
across output edges of 30 to 100 ps and slews came out up to 33 % long at 1 fF, while delays agreed. The
load-dependent limit above keeps about ten points on the fastest edge seen at each load.

ngspice's default charge tolerance (chgtol 1e-14 C) is more than a few-fF node holds, so its step
control does not act on such nodes (the plan's section 8 saw carry edges 240 ps late with a 200 ps
step). The characteriser's decks keep it, because the largest step above bounds every step; they were
checked against a finer run of the same deck (reltol 1e-4, chgtol 1e-18, 1 ps largest step):

| netlist (tt) | arc | slew, load | delay rise, ours / finer (ps) | delay fall, ours / finer (ps) |
|---|---|---|---|---|
| ifr_instage, extracted | PC to T | 150 ps, 12 fF | 405.23 / 404.80 | 266.14 / 265.89 |
| ifr_instage, extracted | PC to T | 10 ps, 1 fF | 213.35 / 213.65 | 142.76 / 143.14 |
| ifr_instage, extracted | PC to T | 1 ns, 60 fF | 1209.87 / 1209.12 | 772.61 / 771.27 |
| ifr_carry, extracted | CIT to COT | 150 ps, 12 fF | 417.21 / 416.93 | |
| ifr_carry, extracted | CIT to COT | 10 ps, 1 fF | 213.74 / 214.02 | |
| ifr_carry, extracted | CIT to COT | 1 ns, 60 fF | 1276.15 / 1275.57 | |

These are the first-form cells' decks as `simulate.deck` writes them, the finer ones changed only in
their options line and `tran`. The largest difference is 1.34 ps. The same comparison on the
schematic of ifr_instage is `tests/test_char.py::test_options_agree_with_a_finer_run`, which holds it
under 2 ps in `make test`. The domino bench (`python -m ifripple.bench.domino`) steps at 2 ps at most;
against a 0.5 ps, reltol 1e-5, chgtol 1e-19 run of its deck, the extracted ifr_carry's generate case
gave 693.07 / 693.07 ps evaluate and 173.27 / 173.28 ps precharge, the kill case 692.68 / 692.67 and
171.96 / 171.97 ps; `tests/test_domino_bench.py::test_options_agree_with_a_finer_run` holds the same
within 2 ps on the schematic of ifr_instage.

## Output limits

An output's max_capacitance is the load at which its slowest edge, over every arc into it and every input
slew of the grid, reaches the library's max_transition (1.0 ns, the grid's largest slew), interpolated
between grid loads and rounded down to 0.1 fF; it is never more than the cell's stated limit (ifr_carry's
COT and COF, 20 fF, doc/cells.md). The datasheets give it beside the input capacitances.

The inverter test in tests/test_char.py checks the energy convention: one cycle of a kit-device
inverter with a lumped 1.5 fF at its output and 50 fF of load draws C·V² within 25 %. That netlist is
a test case in tests/cases/char, not an extraction, so the issue's check against an extracted
capacitance is not met yet: no inverter cell is built to extract.

## CPU time

The ngspice seconds of each cell (wall time of each one-thread run, summed), from the run of `python -m
ifripple.char --jobs 4` at each corner that wrote the committed Liberty, the two corners side by side on
this 8-core machine while other simulations shared the cores:

| cell | tt (s) | ss (s) |
|---|---|---|
| ifr_cdone | 56 | 57 |
| ifr_instage | 564 | 572 |
| ifr_mdslice | 84 | 74 |
| ifr_carry | 1280 | 1259 |
| ifr_logic | 219 | 226 |
| ifr_outmux | 52 | 63 |
| ifr_inv_1 | 28 | 28 |
| ifr_inv_2 | 28 | 33 |
| ifr_inv_4 | 30 | 32 |
| ifr_buf_1 | 31 | 34 |
| ifr_buf_2 | 38 | 36 |
| ifr_buf_4 | 33 | 36 |
| ifr_tie | 5 | 8 |
| all | 2448 | 2458 |

Each corner took 10 to 11 minutes of wall time. ifr_carry has 29 arcs (its operand and carry-in rails
have theirs, and PCA both edges into COT and COF) and up to 12 side states an arc; ifr_instage's setup
and hold sweeps of D take most of its time. `make check` runs all of it again, into build/lib.

## Against the kit

At tt, an input slew of 150 ps and a load of 12 fF, from `python -m ifripple.char.compare --corner tt
ifr_instage sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1 ifr_cdone sky130_fd_sc_hd__or2_1`. Each
figure is the worst arc into any output, interpolated in the Liberty tables; cycle energy is the largest
rise plus fall of one arc.

| cell | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | cycle energy (fJ) |
|---|---|---|---|---|---|---|
| ifr_instage | 49.27 | 432.8 | 366.4 | 186.4 | 135.4 | 74.6 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 309.3 | 233.8 | 284.6 | 108.4 | 16.6 |
| sky130_fd_sc_hd__xnor2_1 | 8.76 | 325.1 | 217.3 | 305.2 | 113.8 | 25.7 |
| ifr_cdone | 11.73 | 188.9 | 239.0 | 129.7 | 102.4 | 23.9 |
| sky130_fd_sc_hd__or2_1 | 6.26 | 181.3 | 309.4 | 123.3 | 90.7 | 19.6 |

ifr_instage makes both rails of an operand that may be passed, inverted or forced to zero, which takes
an xor2_1 and an xnor2_1 (and more) in static logic; against the pair its area is 2.8 times. Its worst
rising arc at this load is 40 % slower than xor2_1's, and its cycle energy, which includes its one foot
and both precharge pfets on PC, is 1.8 times the pair's.

The static cells' comparison with the kit's (inv, buf, conb) is not made here yet; reports/cells.md
gives their delays from a deck of both sides.
