# Characterisation

`make lib` characterises ifr_cdone, ifr_instage, ifr_mdslice and ifr_carry at two corners and writes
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

The arcs come from the cell's function and its `precharge` and `legal` conditions. A domino cell has
arcs from PC, both edges, and rise-only arcs from the data inputs that may arrive in evaluate; inputs
that arrive during precharge (the XOR pairs of ifr_carry and ifr_instage) have none. Each arc is first
simulated in every side state that its function allows at 150 ps and 12 fF, and the full table is then
taken in the slowest state of each edge. One ngspice deck holds one whole table (25 points in a
`.control` loop), runs on one thread, and the decks of all cells run side by side up to the cores.

Energy is drawn from VPWR over the edge's window, less leakage (from the window's last tenth) and, on a
rising output, less the load's CV²; rise plus fall is then the cell's own energy of a cycle. Pin
capacitance is charge over swing, averaged over up to six side states; leakage is given in up to six
states and as their mean. No built cell holds state, so the characteriser has no sequential arcs yet
(ifr_ctree will need them; signoff/pending lists it). The grid is the same for every table; no points
were added at bends. The signoff arcs check, which compares each table with its own ngspice run at one
grid point and at sharp bends within 5 % or 2 ps, passes for every arc of the four cells at both
corners (`make check`, signoff 1.6c).

The time step matters to slews: with a 50 ps step everywhere, ngspice's error control let steps grow
across output edges of 30 to 100 ps and slews came out up to 33 % long at 1 fF, while delays agreed. The
load-dependent limit above keeps about ten points on the fastest edge seen at each load.

The inverter test in tests/test_char.py checks the energy convention: one cycle of a kit-device
inverter with a lumped 1.5 fF at its output and 50 fF of load draws C·V² within 25 %. That netlist is
a test case in tests/cases/char, not an extraction, so the issue's check against an extracted
capacitance is not met yet: no inverter cell is built to extract.

## CPU time

The ngspice seconds of each cell (wall time of each one-thread run, summed), from
build/char/CORNER.seconds.json of the `make lib` run that wrote the committed Liberty, on this 8-core
machine with eight runs at a time, one corner after the other:

| cell | tt (s) | ss (s) |
|---|---|---|
| ifr_cdone | 47 | 52 |
| ifr_instage | 111 | 106 |
| ifr_mdslice | 69 | 72 |
| ifr_carry | 907 | 799 |
| all | 1134 | 1028 |

The whole `make lib`, extraction included, took 5 min 18 s of wall time and 35 CPU minutes. ifr_carry
has 14 arcs and up to 12 side states an arc.

## Against the kit

At tt, an input slew of 150 ps and a load of 12 fF, from `python -m ifripple.char.compare --corner tt
ifr_instage sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1` and `... ifr_cdone sky130_fd_sc_hd__or2_1`.
Each figure is the worst arc into any output, interpolated in the Liberty tables; cycle energy is the
largest rise plus fall of one arc.

| cell | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | cycle energy (fJ) |
|---|---|---|---|---|---|---|
| ifr_instage | 61.00 | 405.2 | 270.9 | 310.7 | 121.7 | 37.3 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 309.3 | 233.8 | 284.6 | 108.4 | 16.6 |
| sky130_fd_sc_hd__xnor2_1 | 8.76 | 325.1 | 217.3 | 305.2 | 113.8 | 25.7 |
| ifr_cdone | 11.73 | 188.9 | 239.0 | 129.7 | 102.4 | 23.9 |
| sky130_fd_sc_hd__or2_1 | 6.26 | 181.3 | 309.4 | 123.3 | 90.7 | 19.6 |

ifr_instage's delays are from PC: its data inputs settle during precharge, and the arc that matters in
the ALU is evaluate to T or F. It makes both rails, which takes an xor2_1 and an xnor2_1 in static
logic, so against the pair its area is 3.5 times and its cycle energy 0.9 times. It is 31 % slower
than xor2_1 on the rising edge: its output inverters have 0.42 um pfets, so the rising output, the one
that evaluates, is also the slow one.
