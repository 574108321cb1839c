# Cells built

Areas are the `CELL.area_um2` figures of `signoff run signoff/ifripple.toml --only
drc,abutment,lvs,pex,lef,original` (signoff 1.6c, 2026-12-21, the layouts now committed, after the pin
mends of the routing test); sizes and transistor counts are what `python -m ifripple.sticks` printed in
the same build, gates as drawn (LVS merges the fingers of one device). The kit's cells are
sky130_fd_sc_hd, 2.72 um tall, areas from their LEF SIZE. Our template is 5.10 um tall, so a one-site
cell is 1.875 times the kit's.

| cell | size (um) | area (um2) | transistors | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|
| ifr_tap | 0.46 x 5.10 | 2.346 | 0 | tapvpwrvgnd_1 | 1.251 |
| ifr_fill_1 | 0.46 x 5.10 | 2.346 | 0 | fill_1 | 1.251 |
| ifr_fill_2 | 0.92 x 5.10 | 4.692 | 0 | fill_2 | 2.502 |
| ifr_fill_4 | 1.84 x 5.10 | 9.384 | 0 | fill_4 | 5.005 |
| ifr_fill_8 | 3.68 x 5.10 | 18.768 | 0 | fill_8 | 10.010 |
| ifr_cdone | 2.30 x 5.10 | 11.730 | 6 | or2_1 (2.30 x 2.72) | 6.256 |
| ifr_instage | 11.96 x 5.10 | 60.996 | 18 | xor2_1 (3.22 x 2.72), which makes only one rail | 8.758 |
| ifr_mdslice (k = 4) | 27.60 x 5.10 | 140.760 | 54 | none: a copy of the logical path and a delay line | |
| ifr_carry | 23.92 x 5.10 | 121.992 | 44 (40 devices) | fa_1 (7.36 x 2.72), a static full adder | 20.019 |
| ifr_logic | 6.44 x 5.10 | 32.844 | 14 (13 devices) | none: one domino rail of three branches | |
| ifr_outmux | 3.22 x 5.10 | 16.422 | 8 (6 devices) | or2_4 (3.22 x 2.72) | 8.758 |
| ifr_pcbuf | 9.20 x 5.10 | 46.920 | 22 (10 devices) | buf_6 (4.14 x 2.72) and and2_4 (3.22 x 2.72) together | 20.019 |
| ifr_donesel (one stage a chain) | 12.42 x 5.10 | 63.342 | 32 | none: four delay chains and an OR | |
| ifr_ctree | 6.90 x 5.10 | 35.190 | 20 | none: the kit has no C-element | |
| ifr_inv_1/2/4, ifr_buf_1/2/4, ifr_tie | see Static cells | | | | |
| ifr_nand2_1, ifr_nor2_1, ifr_nand3_1, ifr_nor3_1, ifr_aoi21_1, ifr_oai21_1 | see Static gates | | | | |

doc/cells.md describes ifr_pcbuf and ifr_donesel and gives their bench figures.

Every signal pin of every cell offers a via landing on a met1 track clear of other nets
(`tests/test_access.py`), and OpenROAD places and routes a block of every row cell with no violation
(`tests/test_routing.py`). To get there, inputs of ifr_carry, ifr_instage, ifr_logic, ifr_outmux,
ifr_pcbuf, ifr_ctree, ifr_mdslice, ifr_buf_1 and ifr_buf_4 carry their li1 on past the channel, through
a gap in a diffusion row or over bare diffusion, to a free met1 track beside a rail, and ifr_carry's PC
and CIF runs were moved so a via lands on a track; no device changed. ifr_instage grew 2.30 um, ifr_pcbuf
1.38, ifr_carry 0.92, and ifr_logic, ifr_outmux and ifr_ctree 0.46 each.

The bit slice (two ifr_instage, ifr_carry, ifr_logic, ifr_outmux and ifr_cdone) has 101 devices, 108
gates as drawn, against the plan's 110 (section 8).

ifr_carry (52 sites) is one n row and one p row with eight met1 rows of channel
between. Eight rows fit only if no device is wider than 0.75 um in the n row or 0.63 um in the p row, so
these are the widths its slices take, and its circuit is sized to them:

| rail | evaluate network | foot | precharge, keeper | inverter n / p (um) |
|---|---|---|---|---|
| XT, XF (PC) | AT and AF each feed a BT, BF pair split to the two rails: 7 nfets, 0.42 um | one for the pair, 0.42 um | 0.42; W 0.42, L 0.7 | 0.42 / 0.63 |
| COT, COF (PCA) | CIT and CIF over one XT nfet (propagate); XF over AT, XF over AF (generate, kill): 6 nfets, 0.75 um | one for the pair, 0.75 um | 0.42; W 0.42, L 0.7 | 0.42 / 1.89, three fingers |
| S (PC) | CIF over XT, CIT over XF: 4 nfets, 0.42 um | its own, 0.42 um | 0.42; W 0.42, L 0.7 | 0.36 / 0.63 |

Generate and kill take XF in place of the second operand rail: XF & AT is AT & BT, and XF & AF is AF &
BF, for every legal pair of operands, so the function is the architecture's, and only AT, AF, XT and XF
pass from the X pair to the carry stack. With BT and BF there, seven nets cross between the two stacks
whichever order the cell takes, the seven met1 rows that fit beside 0.84 um rows; a search over segment
orders and p-row placements found no such layout in fewer than nine rows. The cost is that generate and
kill wait for XF, one X stage after the operands, so a carry chain starts one carry stage later; the
ripple a bit is not affected. The carry-in sits next to the dynamic node, and XF on top of its branch,
as each arrives last in its stack.

ifr_cdone has the kit's or2_1 width; the rest of its height is the template's, which is sized for the
dual-rail domino cells. Its nfets are 0.36 um, so its schematic names `sky130_fd_pr__special_nfet_01v8`
and LVS and the logic check simulate that device.

ifr_instage (26 sites) is one n row and one p row with a routed channel. Its circuit: a D inverter
(2), one foot on PC for both rails, POS and NEG each over a D, DN pair split to the two dynamic nodes,
and ZERO from X_F to the foot (8 nfets, all 0.42 um); each rail has a precharge pfet, a keeper and an
output inverter of 0.42 um nfet and 0.84 um pfet (8). 18 transistors.

ifr_logic is one footed domino rail of three branches over one shared foot: AT, BT and FAND in series,
BT and AT in parallel over FOR, and XT over FXOR, all nfets 0.42 um; the data rails sit next to X_L and
the controls, settled during precharge, below them. With a precharge pfet, a keeper, an output nfet of
0.42 um and an output pfet of 0.84 um (two fingers) it has 13 devices, 14 gates as drawn. The whole
stack is one strip of diffusion in the n row, and X_L, the OR branch's inner node and the foot node are
joined in the channel. Its width is set by the n row, the keeper's hvtp spacing and the inputs' li1 to their tracks: 14 sites.

ifr_outmux is a NOR2 (nfets 0.65 um, series pfets 1.5 um) and a driver of two fingers in each row
(nfet 1.3 um, pfet 3.0 um in all), on either side of the shared Y contact: 7 sites, one of them for S's li1 to its track.

## ifr_instage delay

From `python -m ifripple.bench.domino ifr_instage --netlist build/extracted/ifr_instage.spice`, on the
netlist that `signoff extract` wrote from the layout (2026-12-20, ngspice 45, the kit's combined
models; full output in reports/ifr_instage_delay.txt). Inputs D, POS, NEG, ZERO are held; PC rises and
falls with a 50 ps ramp; each output carries 2 fF. Delays are 50 % of PC to 50 % of the output, the
worst of the five input cases (two for T, three for F).

| corner | PC rise to T rise (ps) | PC rise to F rise (ps) | PC fall to T fall (ps) | PC fall to F fall (ps) |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 230.4 | 251.5 | 217.2 | 243.7 |
| ss, 1.60 V, 100 C | 399.5 | 439.0 | 323.9 | 366.2 |
| ss, 1.60 V, 125 C | 403.0 | 442.7 | 318.0 | 359.8 |

In every case and corner the rising rail reached 100 % of VDD before PC fell, and the other rail stayed
under 1 % of VDD (0.97 % at most). The bench's limits are the logic check's: the rising rail within 10 %
of VDD before PC falls, the other never above 10 %; it exits non-zero on a miss, and this run passed.

## ifr_mdslice delay

The same bench, `python -m ifripple.bench.domino ifr_mdslice --netlist build/extracted/ifr_mdslice.spice`
(output in reports/ifr_mdslice_delay.txt), with LOG held high, and again with LOG low. The cell is a
delay line, so this bench holds PC high for 3.5 ns instead of 2 ns:

| corner | PC rise to MD rise (ps) | PC fall to MD fall (ps) | MD with LOG low, peak |
|---|---|---|---|
| tt, 1.80 V, 25 C | 1241 | 886.1 | under 0.001 % of VDD |
| ss, 1.60 V, 100 C | 2021 | 1384 | under 0.001 % of VDD |
| ss, 1.60 V, 125 C | 2016 | 1368 | under 0.001 % of VDD |

These are the cell alone with 2 fF on MD. In the slice bench (below) MD rises after Y has settled in
every logical operation at tt and ss with k = 4. Against k = 5 (run at tt and ss) each stage adds
about 110 ps at tt and 175 ps at ss, and k = 2 (run at tt) left Y settling 116 ps after MD, so k = 3
would fall short by about 5 ps at tt. Those runs were on the cells before the pin mends for the router;
since them the least margin at k = 4 is 40.8 ps at tt and 74.4 ps at ss (The slice bench, below), under
the 50 ps that the macro's done margin must meet at tt. Which k meets it at every corner, and whether one
stage fewer fails it, is for the macro's benches (smoke4, and in the release tier exh4 and rand8) to show
(`brief:mdslice:margin`).

ifr_mdslice is 54 transistors: three domino rails of 7 (precharge, keeper, output inverter, foot and
two stack nfets), the NOR copy (3) and one driver finger (2), six columns of gate capacitors (12) and
k = 4 stages of two minimum inverters (16). It routes in its channel only with `pads flat`.

## ifr_carry delay

The same bench, `python -m ifripple.bench.domino ifr_carry --netlist build/extracted/ifr_carry.spice`
(2026-12-20; output in reports/ifr_carry_delay.txt), with PCA on PC as in an add. Rail inputs are held
from the start, so each delay includes the X stage ahead of the carry and sum stages; PC rise to the
rail's rise, worst over the cases that raise it:

| corner | XT | XF | COT | COF | S |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 264.1 | 279.2 | 454.2 | 449.8 | 533.4 |
| ss, 1.60 V, 100 C | 442.2 | 460.4 | 742.6 | 736.6 | 896.8 |
| ss, 1.60 V, 125 C | 444.7 | 462.4 | 742.8 | 736.4 | 897.4 |

Every stack evaluates at ss, 100 C and 125 C: in each case the rail that rises reaches 100 % of VDD
before PC falls. While PC and PCA rise, XF, which is to stay low in the xor case, peaks at 3.20 % of VDD
at tt, 4.53 % at ss, 100 C and 4.68 % at ss, 125 C, under the plan's 5 % with a thin margin; XT in the
xnor case peaks at 3.78 % at most, and every other rail that stays low under 2.1 %. The first-form
carry peaked at 12.4 % here; the bump is likely PC's rise coupling into the X stack through its
parallel wiring, which was not isolated.

## ifr_logic delay

The same bench, `python -m ifripple.bench.domino ifr_logic --netlist build/extracted/ifr_logic.spice`
(output in reports/ifr_logic_delay.txt). Each branch fires alone, its inputs held high from the start;
PC rise to L rise, and PC fall to L fall:

| corner | AND: AT, BT, FAND (ps) | OR: AT, FOR (ps) | OR: BT, FOR (ps) | XOR: XT, FXOR (ps) | PC fall to L fall, worst (ps) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 324.6 | 251.0 | 242.7 | 237.2 | 257.1 |
| ss, 1.60 V, 100 C | 592.3 | 446.3 | 432.7 | 422.5 | 383.1 |
| ss, 1.60 V, 125 C | 597.7 | 450.1 | 437.3 | 426.9 | 375.7 |

The four-high AND branch evaluates at every corner, L reaching 100 % of VDD before PC falls. With AT
and FAND high and BT low, and with AT, BT and FXOR high and XT low, L stays under 1.1 % of VDD.

## ifr_outmux at 50 fF

From its Liberty and the kit's, `python -m ifripple.char.compare --corner tt --load 0.05 ifr_outmux
sky130_fd_sc_hd__or2_2 sky130_fd_sc_hd__or2_4` and the same at ss: an input slew of 150 ps, 50 fF on the
output, the worst arc of each cell.

| cell, corner | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | cycle energy (fJ) |
|---|---|---|---|---|---|---|
| ifr_outmux, tt | 14.08 | 213.9 | 276.3 | 146.7 | 128.8 | 50.7 |
| sky130_fd_sc_hd__or2_2, tt | 6.26 | 299.0 | 463.1 | 261.4 | 164.6 | 29.6 |
| sky130_fd_sc_hd__or2_4, tt | 8.76 | 238.9 | 363.5 | 159.9 | 105.6 | 57.8 |
| ifr_outmux, ss | 14.08 | 286.1 | 380.1 | 187.8 | 193.6 | 42.0 |
| sky130_fd_sc_hd__or2_2, ss | 6.26 | 479.9 | 958.4 | 409.5 | 318.8 | 24.7 |
| sky130_fd_sc_hd__or2_4, ss | 8.76 | 390.6 | 634.1 | 253.3 | 184.7 | 47.9 |

ifr_outmux is faster than or2_4 on both edges at both corners, at 1.6 times its area; its falling slew
is longer than or2_4's at tt. Its slowest slew at ss stays far inside the 1.0 ns max_transition, and its
Liberty states max_capacitance 50 fF, Y's load (doc/cells.md, Output loads).

## The slice bench

`python -m ifripple.bench.slice` (`make slice`), on the netlists that `signoff extract` wrote from our
layouts and from the kit's layouts of fa_1 and of the static slice's cells. Every figure in this section
and the two below is from one run, whose whole output is reports/slice_bench.txt: `make slice` on
2026-12-21 at 18:01 UTC, on the cells committed at b2e2f83, after the pin mends of the routing test,
and the Liberty committed with this report.

One deck holds both chains of eight bits: eight ifr_carry with an ifr_cdone on every carry pair, each
carry rail also loaded by the next carry (a ninth cell after bit 7) and by one hop of met1 over
ifr_cdone and the tap, 38.3 um from the cells' LEF at the kit's 0.085 fF a um, 3.25 fF; beside them
nine fa_1, COUT to CIN, with the same hop. XT, XF, S and each fa_1's SUM carry 2 fF. The eight bits of
each chain have a supply of their own, the two ninth cells another, and the bits take PC and PCA
through ammeters. Every bit propagates; PC and PCA rise, then the operand rails, then bit 0's
carry-in; PC falls 4 ns after the carry-in, as the kit's fa_1 chain takes 3.1 ns from it at ss. The
ripple a bit is from bit 1's carry-in to bit 7's carry-out at 50 %, over seven stages.
ngspice with `.options reltol=2e-3 chgtol=1e-17 trtol=3` and a 50 ps largest step;
`tests/test_slice_bench.py` holds a two-bit chain within 2 ps of a reltol 1e-4, 1 ps run of the same
deck on the schematics.

Energy is counted as the plan states it (architecture, section 7): a supply's charge times VDD, and
for each clock and input source VDD times the charge it delivers from the start of each rising edge to
the start of the falling one, while a real driver's pull-up would conduct. What an ideal source takes
back on the falling edge, and what flows while it is low, a real driver sinks to ground, so it is not
credited; the integral of v x i, which the bench took before, credits it and counted PC and PCA as
about nothing. In the chain the energy is of the eight bits: their carry supply, PC and PCA into
their pins, and their operand rails. The carry-in's source is left out, as each bit pays for its
carry-out (bit 7's into the ninth carry).

| figure | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C | target |
|---|---|---|---|
| ripple CIT to COT, a bit (ps) | 165.0 | 259.3 | at most 150 at tt |
| ripple CIF to COF, a bit (ps) | 165.9 | 261.6 | at most 150 at tt |
| the same from the cells' Liberty (ps) | 158.1, 157.4 | 248.9, 248.9 | |
| fa_1 CIN to COUT rising, a bit (ps) | 234.6 | 387.1 | |
| fa_1 CIN to COUT falling, a bit (ps) | 415.6 | 716.9 | |
| energy of an add, a bit (fJ) | 240.9 | 191.5 | reported |
| of it, PC and PCA; the operand rails (fJ) | 27.1; 22.7 | 21.1; 17.8 | |
| energy of a logical operation, X rails only, a bit (fJ) | 105.7 | 84.0 | reported |
| of it, PC; the operand rails (fJ) | 16.4; 20.2 | 12.8; 15.9 | |
| fa_1, the same operands, add and logical, a bit (fJ) | 33.3 and 31.3 | 26.1 and 24.4 | |
| of it, the operands (fJ) | 10.7 | 8.3 | |

The ripple misses the 150 ps target at tt by 10 %; it is 0.70 times fa_1's rising ripple and 0.40 times
its falling one. The pin mends' larger input loads cost this: on the cells before them (the run of 09:39
the same day, this report as committed at b2e2f83) the ripple was 157.8 ps, 5 % over, and each carry
rail now drives the next carry's CIT of 3.04 fF or CIF of 3.56 fF at tt (2.80 and 2.98 fF in the Liberty
committed at 95507bd) and a hop of 3.25 fF (2.76). The Liberty figure takes the CIT to COT arc at the
load of the next carry's CIT, an ifr_cdone's CT and the hop, and at the slew the arc itself gives; it is
4 to 5 % under the chain's. The chain's edges are not straight ramps as the characteriser's are; the
difference was not analysed further. The carry pair's dynamic node and output run a third of the cell
from its stack to its inverters (their wiring is about 5 fF of the two nets), and the hop is long because
COT and COF leave from the cell's left end and the carry-in pins now land 3.5 and 4.8 um farther into the
cell; this stays open as `brief:slice:ripple`.

The energies are of one whole cycle (precharge and evaluate) of the carry cell alone, over the eight
bits of operands 0b11001100 and 0b10101010 with a carry-in of 1 (the add) or none (the logical
operation, PCA low); fa_1's are the same operand changes and back, halved. The carry's clocks come
within 13 % of its Liberty pin capacitances at tt: PC 5.44 fF and PCA 3.79 fF times (1.8 V)^2 are 17.6
and 12.3 fJ, against the bench's 16.4 for PC and 10.7 for PCA (the add's 27.1 less the logical
operation's 16.4). The domino carry draws 7.2 times fa_1's energy in an add: every cycle precharges
and discharges one of each rail pair and swings PC and PCA, where a static adder moves only the nodes
whose values change.

A hand sum of C x VDD^2 over the nodes that make a whole swing in a logical operation checks the
logical figure: PC, one X dynamic node and its output with its 2 fF. Each node's capacitance is its
wiring, the sum of the extracted netlist's capacitors on it (build/extracted/ifr_carry.spice, coupling
counted whole), plus W x L x 8.32 fF/um2 and 2 x W x 0.28 fF/um for every gate on it (a 4.15 nm oxide
and the usual overlap), plus 1.3 fF/um2 of drain area (1.0 for a pfet) and 0.1 fF/um of drain perimeter
for every drain or source on it, from the netlist's ad and pd, at zero bias:

| node | wiring (fF) | gates (fF) | junctions (fF) | load (fF) | sum (fF) |
|---|---|---|---|---|---|
| PC | 3.34 | 3.80 | 0 | | 7.14 |
| x_xt | 2.05 | 1.90 | 1.04 | | 4.99 |
| XT | 4.07 | 4.80 | 0.95 | 2.0 | 11.82 |
| all | | | | | 23.94 |

23.94 fF x (1.8 V)^2 is 77.6 fJ against 85.5 fJ of the bench, its logical figure less the operand
rails (the supply's 69.1 and PC's 16.4). By part, PC's 7.14 fF give 23.1 fJ against the bench's 16.4,
and x_xt and XT 54.4 fJ against the supply's 69.1; the sum leaves out the stacks' inner nodes, which
share charge but do not swing whole, and the inverters' crossing current. The differences were not
analysed further. (Before the clocks were counted, the bench's logical figure held no charge of PC and
the sum did.)

### One bit through the sixteen opcodes

The bench's second part wires one bit slice of extracted cells: two ifr_instage (A's with POS, NEG
and ZERO, B's with ZERO tied low), ifr_carry, ifr_logic, ifr_outmux with 50 fF on Y, and ifr_cdone
on the carry-out, on a supply of its own, with PC and PCA into its pins through ammeters; around it,
on another supply, the carry-in ifr_instage clocked by PCA with D = CSEL, a second ifr_carry loading
the carry-out with the hop's met1, and ifr_mdslice on PC and LOG with 2 fF on MD. The controls are
`ifripple.alu.controls` for each opcode and carry-in, moved 0.2 ns into precharge through 100 ohm.
Each of the sixteen opcodes runs with every a, b and carry-in of one bit, 128 operations a corner,
once each in an order drawn with seed 1, so that the opcode changes at 120 of the 127 steps, a at
67 and b at 66, as in a mix of operations; four decks of 32 (PC high for 1.5 ns of a 3 ns cycle at
tt, 2.8 ns of 5 ns at ss). ngspice with the options above and a 100 ps largest step;
`tests/test_onebit_bench.py` holds every delay within 2 ps, and the energy and its clocks within 2 %,
of a reltol 1e-4, 1 ps run of one operation on the schematics.

A static slice of the same function and load runs beside it in a deck of its own, through the same
128 operations in the same order: the kit's and2b_1 zeroes A for MOV and MVN (an xor2 cannot), two
xor2_1 complement A (ANEG) and B (BNEG), fa_1 adds them with CSEL as its carry-in, and2_1, or2_1 and
xor2_1 form the logical functions of the same two, and mux4_2 (S0 = FAND or FXOR, S1 = FOR or FXOR)
puts one of the four on Y at 50 fF. The next bit's fa_1 and the hop load its carry-out, on a supply
of their own; its operands and controls come through 100 ohm as the domino slice's do. The kit's
fa_1 alone takes a, b and the carry-in in the same deck, with 50 fF on SUM. Each operation's energy
counts its supply and the drivers of its inputs as above. The static slice's carry-in (CSEL) and fa_1
alone's are left out, as the chain's is; in the domino deck LOG and CSEL feed the matched delay and the
carry-in stage, which are the macro's, not the bit's. The first operation of each deck starts from its
DC state. `tests/test_onebit_bench.py` holds two operations of the static slice on the kit's schematics
within 2 % of a reltol 1e-4, 10 ps run.

Y, the carry-out (COT, COF, or neither in a logical operation) and MD (high in a logical operation,
low in an add), read as PC falls, match the reference for all 128 operations at tt and at ss, and so
do the static slice's Y, and its carry-out in an add; a mismatch would fail the bench and `make check`.

| figure | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C |
|---|---|---|
| evaluate, PC rise to Y at 90 %, worst (ps) | 1201 | 1947 |
| reset, PC fall to Y at 10 %, worst (ps) | 624.9 | 938.6 |
| EOR (a = 1, b = 0), PC to Y at 50 % (ps) | 1055 | 1750 |
| the same path from the cells' Liberty (ps) | 1058 | 1766 |
| least time from Y settled (within 10 %) to MD rising, logical operations (ps) | 40.8 | 74.4 |
| energy an operation, add / AND and OR / XOR (fJ) | 527.9 / 386.7 / 403.6 | 419.8 / 307.1 / 320.6 |
| of it, PC and PCA (fJ) | 63.0 / 52.2 / 52.2 | 49.0 / 40.7 / 40.6 |
| of it, the inputs (fJ) | 14.1 / 18.6 / 13.1 | 11.1 / 14.6 / 10.3 |
| energy an operation, the sixteen opcodes alike (fJ) | 459.4 | 365.1 |
| static slice, add / AND and OR / XOR (fJ) | 208.1 / 194.3 / 229.2 | 163.7 / 153.7 / 178.7 |
| static slice, the sixteen opcodes alike (fJ) | 205.5 | 161.8 |
| the slice's mix against the static slice's | 2.24 | 2.26 |
| fa_1 alone, add / AND and OR / XOR (fJ) | 53.0 / 80.7 / 62.8 | 41.7 / 63.9 / 50.5 |

The energies are the mean over a class, or over all 128 operations, of one whole cycle. 50 fF on Y alone
is 162 fJ a cycle whenever Y rises at tt. The least margin, 40.8 ps, is TEQ with a = 0 and b = 1 right
after an RSB with a = 1 and b = 0; EOR with the same operands right after an AND with a = b = 1 takes
41.1 ps, and is the least at ss. The same operands after an operation with the same operands (TEQ after
SBC) take 51.7 ps (95.9 at ss). The operation before thus moves the margin by about 11 ps at tt and 21 ps
at ss; the cause was not analysed. The Liberty path is PC to T of A's ifr_instage (loaded by the carry's
and the logic cell's AT), AT to XT of ifr_carry, XT to L of ifr_logic and L to Y of ifr_outmux at 50 fF,
each at the slew of the stage before, from the smallest slew of the tables; it is 0.3 % over the bench at
tt and 0.9 % at ss, as each arc is the slowest side state its `when` allows and the bench's stages see one.

The margin at tt is below the 50 ps that smoke4's done_margin_ps must reach in the macro (architecture,
section 7); it stays open as `brief:mdslice:margin`. The pin mends' larger input loads cost it. On the
cells before them (the run of 09:39 the same day, this report as committed at b2e2f83) the least margin
was 91.0 ps at tt and 155.6 ps at ss. MD rises as it did then: in the logical operations whose Y stays
low, 1240 to 1242 ps after PC at tt and 2018 to 2022 ps at ss, against 1241 to 1242 and 2019 to 2023 in
that run. Y settles later. A's true rail now drives 6.64 fF of the carry's and the logic cell's AT pins
and XT 1.90 fF of the logic cell's, against 5.65 and 1.08 fF (the cells' tt Liberty at b2e2f83 and at
95507bd), and EOR's PC to Y went from 995.8 to 1055 ps.

The clocks cost about 52 fJ an operation at the slice's PC pins (52.2 over the AND and OR class, 52.0
over the eight ANDs) and about 11 fJ more at PCA in an add (63.0 over the adds). The cells' Liberty pin
capacitances at tt, PC 16.35 fF over the two ifr_instage, ifr_carry and ifr_logic and PCA 3.79 fF, give
53.0 and 12.3 fJ at (1.8 V)^2. The second simulation of issue 18 (item 4) gives about 55 fJ at the PC
pins and 13 fJ at PCA, and with clocks, without inputs, 487.7 fJ for an add and 309.3 fJ for AND at tt.
The same count here, from the run's table of operations (tt_operations.txt in its folder, energy less
inputs), is 513.9 fJ over the 64 adds (5.4 % over) and 323.3 fJ over the eight ANDs (4.5 % over); on the
cells before the pin mends (the run of 09:39) it was 477.8 and 296.5 fJ. A falling edge taken for the
rising one would put these totals 20 and 29 % under the second simulation's, and a clock counted twice
18 and 21 % over. The clocks themselves are 5.4 % (PC) and 17 % (PCA) under the second simulation's,
and 1.6 and 12 % under the pin capacitances' figures; how the second simulation counted the PC pins is
not known here.

The static slice's energy depends on the operations before. A trial run of this bench the same day
(09:18 UTC, on the cells before the pin mends, with a hop of 2.76 fF), with each opcode's eight
operations in a row and a, b and the carry-in each changing at half the steps, read 127.5 fJ for its
mix at tt: the operands changed about as often as in the drawn order, the controls at one step in
eight instead of 120 in 127, and each change of a control flips a complemented operand or the mux. In
the drawn order it is 205.5 fJ, 21 % over the about 170 fJ of the second simulation over its own mix
of opcodes, whose order is not known here. Its inputs take 18.1 fJ of it, as its five control lines
reach four cells.

A hand sum of C x VDD^2 checks the energy: AND with a = b = 1 and with a = b = 0 fire the same input
and X rails, and differ by the nodes that swing only when Y rises. In this run's table the slice's
supply (energy less clocks and inputs) takes 473.1 and 478.8 fJ in the two ANDs with a = b = 1, and
205.2 and 203.7 fJ in the two with a = b = 0: 271.5 fJ apart on average. By the method of the hand sum
above, from build/extracted/ifr_outmux.spice and ifr_logic.spice:

| node | wiring (fF) | gates (fF) | junctions (fF) | load (fF) | sum (fF) |
|---|---|---|---|---|---|
| Y | 0.75 | 0 | 1.88 | 50.0 | 52.64 |
| nor (ifr_outmux) | 1.82 | 7.77 | 1.43 | | 11.03 |
| L, in ifr_logic and ifr_outmux | 2.28 | 6.57 | 0.96 | | 9.82 |
| x_l (ifr_logic) | 3.13 | 2.28 | 1.55 | | 6.96 |
| all | | | | | 80.44 |

80.44 fF x (1.8 V)^2 is 260.6 fJ, 4.0 % under the bench's difference; the driver's crossing current
into 50 fF and the AND branch's inner nodes are left out of the sum.

### The slice against the kit's fa_1 and the first form

| figure | lean slice | static slice of kit cells | first form | fa_1 |
|---|---|---|---|---|
| transistors a bit | 101 | 106 | 116, before the logic cell, output mux and completion node | 28 |
| area a bit, cells only (um2) | 305.0 | 88.8 | 269.8, the same cells missing | 20.0 |
| carry ripple a bit, tt (ps) | 165.0 | fa_1's | about 434 | 234.6 rising, 415.6 falling |
| result, PC rise to Y at 90 %, worst, tt (ps) | 1201 | not measured | not built | |
| energy an operation a bit, clocks and inputs counted, tt (fJ) | 527.9 an add, 459.4 the mix, Y at 50 fF; 240.9 the carry alone in an add | 208.1 an add, 205.5 the mix | about 29 times fa_1's add, clocks not counted | 53.0 an add with SUM at 50 fF; 33.3 in the chain |

The lean and static figures are this bench's (transistors from the schematics and from the kit's
extracted cells; the lean area from the cells' LEF SIZE: two ifr_instage, ifr_carry, ifr_logic,
ifr_outmux, ifr_cdone, 59.80 x 5.10 um; the static area the kit's LEF SIZE of and2b_1, three xor2_1,
fa_1, and2_1, or2_1 and mux4_2, 32.66 x 2.72 um). The static slice stands on the kit's 2.72 um rows and
the lean one on our 5.10 um rows, so its area is 0.29 of ours; it draws 0.45 times our energy over the
mix. The first form's transistor count and areas are those the sticks compiler and signoff gave for its
two ifr_instage and its ifr_carry (this report as committed with them); its ripple and energy are the
figures the plan's revision states (Design review of the plan, Lean slice revision), which were not
rerun here. fa_1's area is its LEF SIZE.

## ifr_ctree

The completion tree's node, a C-element of four inputs (Cells, The completion node): the inputs in
series from each rail to X_Z, a hold branch of Z over the four inputs in parallel in each row, and an
inverter to Z. Stacks: nfets 0.42 um, pfets 0.84 um; hold branches 0.42 um; inverter 0.42 / 0.84 um.
15 sites (one for D1's li1 to its track): one slice of 0.84 um p row holds the inverter and the stacks, a second of 0.42 um the hold
branches, and the channel between the rows joins them.

The plan's form was the stacks with a weak keeper of each kind from Z. One ngspice 45 deck a variant,
written for this comparison and not kept in the repository, drove schematic netlists at tt, ss and ss,
125 C: D0 to D2 together and D3 last, each edge 50 ps from 0 to 100 %, 5 fF on Z, `.options
method=gear reltol=1e-3`, `tran 1p 12n 0 5p`; delays are D3 to Z at 50 %, in ps.

| variant | tt rise | tt fall | ss rise | ss fall | ss, 125 C rise | ss, 125 C fall |
|---|---|---|---|---|---|---|
| keepers: nfet 0.42 / 2.0 um, pfet_01v8_hvt 0.84 / 2.0 um (12 devices), schematic | 327 | 690 | 536 | 775 | 550 | 716 |
| hold branches (20 devices), schematic | 156 | 205 | 261 | 307 | 265 | 301 |
| hold branches, extracted | 285 | 394 | 499 | 594 | 505 | 578 |

The keeper form is two to three times slower: each keeper must be weak enough for its opposite stack
to flip it, and the pfet stack of four is the weaker, so the nfet keeper needs a long gate, whose
area then loads Z. With the nfet keeper at L 1.0 um, the pfet stack raised X_Z only to 0.52 V of 1.60 V
at ss, 100 C with Z held high (an operating point), short of the inverter's threshold; at L 2.0 um it
reached 1.24 V. The hold branches have no fight, cost 8 devices more, and keep the node driven in every
state it holds, which `tests/test_circuits.py` checks switch by switch.

Timing from the Liberty (`python -m ifripple.char --corner tt --jobs 2 -o build/ctree_tt.lib ifr_ctree`
and the same at ss, on `signoff extract`'s netlist), at 150 ps and 12 fF, the slowest of the four
inputs; each rise is timed with the other three inputs high, each fall with them low:

| corner | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) | input capacitance (fF) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 374.6 (D0) | 556.8 (D0) | 175.9 | 166.5 | 4.26 to 4.61 |
| ss, 1.60 V, 100 C | 634.1 (D0) | 825.4 (D0) | 249.4 | 263.0 | 4.22 to 4.56 |

The fall is slowest from D0, the input next to the rail: the nodes between the pfets must charge
through the whole stack once it turns on. Z's max_capacitance is the grid's 60 fF at both corners.

Hold, `python -m ifripple.bench.ctree --netlist build/extracted/ifr_ctree.spice --jobs 2` (ss, 1.60 V,
125 C, 5 fF on Z): all four inputs move together at 1 ns and flip Z, two of them return at 5 ns, and Z
is read 1 us after that, in all six ways of choosing the two, for Z high and Z low. Z stood at
100.000 % of VDD before the return and at the end in every high case, and at 0.001 % in every low
case, against the limit of 10 % from its rail; so both stacks flip the node at 125 C as well. The
bench's case high_1100 on a schematic without the nfet hold branch, and low_0011 without the pfet one,
passed too (Z within 0.03 % of its rail at the end): leakage moves the undriven X_Z too little in
1 us to show a missing branch, so the bench proves the hold branches only against a fault that drives
X_Z, such as branches gated by X_Z itself, which `tests/test_ctree_bench.py` catches.

## Control and far columns

The benches that show the control cells' behaviour, each on the netlist that `signoff extract` wrote
and each exiting non-zero on a miss:

| bench | what it shows | output |
|---|---|---|
| `python -m ifripple.bench.ctree` | ifr_ctree holds Z within 10 % of its rail for 1 us at ss, 1.60 V, 125 C with two inputs high and two low, in all six ways and at both levels (ifr_ctree, above) | printed; figures above |
| `python -m ifripple.bench.donesel` | DONE falls only after both TREE and MD have fallen, when an add follows a logical operation and the reverse, at tt and ss, and moves once each way a cycle | reports/ifr_donesel_bench.txt |
| `python -m ifripple.bench.pcbuf` | PCA rises after PC and falls before it at nine slices' loads, tt and ss | reports/ifr_pcbuf_bench.txt |

Transistors of the two end columns, which the plan keeps lean (Design review of the plan, row 17),
from the schematics; the floorplan's buffer and inverter in row 3 of the control column are counted as
ifr_buf_1 and ifr_inv_1, the smallest, since the macro does not yet say which drive they take. The
decoder is the gate netlist of `make decoder` (19 gates and 11 ifr_buf_4 line drivers; doc/cells.md,
The opcode decoder):

| column | cells | transistors |
|---|---|---|
| control | the decoder 172 (88 of them the line drivers), ifr_pcbuf 22, the carry-in ifr_instage 18, ifr_buf_1 4, ifr_inv_1 2, ifr_tie 4 | 222 |
| far | ifr_mdslice 54 (k = 4), ifr_donesel 32 (one stage a chain), the tree's root ifr_ctree 20 | 106 |

## Keeper length

The keepers are pfet_01v8_hvt, W 0.42 um, L 0.7 um. The deepest stack in the cell is three nfets (ZN, X
and the foot), and it evaluates at ss, 1.60 V, 100 C and 125 C (table above); signoff's logic check
passes the cell at ss, 100 C as well.

L was first 0.5 um. At the ss corner the kit's pfet_01v8_hvt model for W 0.42 um is not monotonic in L
between 0.35 and 0.5 um: drain current at Vgs = -1.6 V, Vds = -0.8 V, 100 C is 39 uA at L 0.40, 13 uA
at L 0.49, 25 uA at L 0.50 and 8.5 uA at L 0.51, against 26 uA at L 0.15 (single-device ngspice
operating points, ss, 2026-12-20). At L 0.5 ngspice's BSIM4 parameter check stops with negative Dsub
and Pclm; the kit's ngspice set-up (`set ng_nomodcheck`) skips that check, so simulations ran on the
faulty bin without a word. From L 0.51 up the current falls smoothly (7.5 uA at 0.7, 5.0 uA at 1.0), so
keepers use L 0.7 um, out of that range.

## Static cells

Sizes and transistor counts are what `python -m ifripple.sticks` printed; areas are the `CELL.area_um2`
figures of `signoff run signoff/ifripple.toml --only drc,abutment,lvs,pex,lef,original,logic`
(signoff 1.6c, 2026-12-20). A stick row has one width, so a wide device is several fingers of it, and a
buffer's first stage is one finger of its output stage. Every pfet is a pfet_01v8 where the kit's cells
use pfet_01v8_hvt, which at W 1 um and |Vgs| = |Vds| = VDD carries 0.73 of its current at tt and 0.68 at
ss (single-device ngspice operating points), so our pfets are narrower than the kit's.

| cell | fingers x nfet / pfet W (um) | size (um) | area (um2) | transistors | kit cell and its devices | kit size (um) |
|---|---|---|---|---|---|---|
| ifr_inv_1 | 1 x 0.70 / 0.86 | 1.38 x 5.10 | 7.038 | 2 | inv_1: 1 x 0.65 / 1.00 | 1.38 x 2.72 |
| ifr_inv_2 | 1 x 1.40 / 1.76 | 1.38 x 5.10 | 7.038 | 2 | inv_2: 2 x 0.65 / 1.00 | 1.38 x 2.72 |
| ifr_inv_4 | 2 x 1.40 / 1.70 | 1.84 x 5.10 | 9.384 | 4 | inv_4: 4 x 0.65 / 1.00 | 2.30 x 2.72 |
| ifr_buf_1 | 1 x 0.55 / 0.70, then 1 x 0.55 / 0.70 | 1.84 x 5.10 | 9.384 | 4 | buf_1: 0.52 / 0.79, then 0.52 / 0.79 | 1.38 x 2.72 |
| ifr_buf_2 | 1 x 0.65 / 0.84, then 2 x 0.65 / 0.84 | 2.30 x 5.10 | 11.730 | 6 | buf_2: 0.42 / 0.64, then 2 x 0.65 / 1.00 | 1.84 x 2.72 |
| ifr_buf_4 | 1 x 0.90 / 1.10, then 3 x 0.90 / 1.10 | 3.22 x 5.10 | 16.422 | 8 | buf_4: 0.65 / 1.00, then 4 x 0.65 / 1.00 | 2.76 x 2.72 |
| ifr_tie | 0.42 / 0.42, two of each | 1.38 x 5.10 | 7.038 | 4 | conb_1: two poly resistors | 1.38 x 2.72 |

The inverters are as wide as the kit's, ifr_inv_4 a site narrower. The buffers are a site wider than the
kit's: each poly contact's li1 pad must keep li.3 from the li1 of the contact column beside it, which
sets a pitch of 0.34 um there instead of 0.215, and every gate of the inner node X stands beside a
column whose li1 runs through every row between the diffusions (X itself, or Y). ifr_buf_4 drives
through three fingers of 0.90 / 1.10 rather than four of the kit's size: one site narrower, and faster
into the load below.

ifr_tie drives HI through a pfet whose gate a diode-connected nfet holds low, and LO through an nfet
whose gate a diode-connected pfet holds high; no pin and no gate is wired to a rail. Ramped up from 0 V
with every node at 0 V, it brings HI to 90 % of VDD within 0.9 ns of the supply's end at tt (1.5 ns at
ss), with 10 fF on each output.

### Delay against the kit

The inverters' pfets have since been widened (from 0.76, 1.52 and 2 x 1.52 um) so that their rising
slews, too, are shorter than the kit's; this section gives the first sizes, and reports/characterisation.md
(Against the kit, Static cells) compares the cells as now drawn, Liberty against Liberty, with the kit's
cells characterised by the same method.

One ngspice 45 deck a corner, written for this comparison and not kept in the repository, holds both
sides: the netlists that `signoff extract signoff/ifripple.toml`
wrote for our cells and for the kit's (named in full, as `sky130_fd_sc_hd__inv_1`). It reads
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (or `ss`), at 1.80 V and 25 C (1.60 V
and 100 C), beside the kit's spinit as `.spiceinit`, with `.options reltol=2e-3 chgtol=1e-17 trtol=3`
and `.tran 1p 7n 0 2p` (largest step 2 ps). One ideal ramp of 150 ps from 20 to 80 % (250 ps from 0 to
100 %) drives every cell, each through its own 0 V source, rising at 1 ns and falling at 4 ns. Each
output carries four times the pin A capacitance of the kit's cell in its tt Liberty, at both corners:

| drive | inv_1 | inv_2 | inv_4 | buf_1 | buf_2 | buf_4 |
|---|---|---|---|---|---|---|
| load (fF) | 9.21 | 17.84 | 36.02 | 8.41 | 6.91 | 9.60 |

Delays are 50 % of A to 50 % of the output, by the output's edge, in ps. The last column is the kit's
Liberty at 150 ps and the same load, interpolated linearly in its tables, for reference only:

| corner | drive | ours, rise | kit, rise | ours, fall | kit, fall | kit Liberty, rise / fall |
|---|---|---|---|---|---|---|
| tt | inv_1 | 143.2 | 154.3 | 87.1 | 90.5 | 130.2 / 92.1 |
| tt | inv_2 | 139.4 | 149.0 | 80.1 | 87.2 | 133.8 / 83.7 |
| tt | inv_4 | 137.8 | 150.2 | 79.1 | 88.0 | 147.6 / 85.3 |
| tt | buf_1 | 158.7 | 169.2 | 161.2 | 170.6 | 150.8 / 157.4 |
| tt | buf_2 | 124.8 | 144.5 | 151.4 | 188.1 | 142.4 / 172.5 |
| tt | buf_4 | 125.8 | 142.8 | 161.2 | 195.6 | 143.1 / 184.3 |
| ss | inv_1 | 172.9 | 193.3 | 118.5 | 122.6 | 169.2 / 145.5 |
| ss | inv_2 | 165.2 | 185.5 | 108.9 | 118.6 | 180.6 / 139.0 |
| ss | inv_4 | 162.7 | 187.2 | 107.6 | 119.6 | 201.7 / 139.2 |
| ss | buf_1 | 220.2 | 244.5 | 214.3 | 230.1 | 257.5 / 246.5 |
| ss | buf_2 | 170.9 | 209.6 | 194.6 | 255.4 | 232.2 / 284.4 |
| ss | buf_4 | 169.6 | 197.6 | 205.6 | 260.5 | 237.5 / 288.2 |

In the deck every cell of ours is faster than the kit's of the same drive, on both edges at both
corners; the closest is ifr_inv_1's fall, 3.8 % faster at tt and 3.4 % at ss. The same deck with
reltol 1e-4, chgtol 1e-18, trtol 1 and 0.5 ps steps moved no delay by more than 0.1 ps.

The kit's Liberty does not agree with the deck on the kit's own cells: its rises are up to 16 % shorter
(inv_1 at tt, 130.2 against 154.3 ps). Against the Liberty figures five of ours are slower: ifr_inv_1's
rise at tt by 10.0 % and at ss by 2.2 %, ifr_inv_2's rise at tt by 4.2 %, and ifr_buf_1's rise and fall
at tt by 5.2 % and 2.4 %. That gap lies between the kit's characterisation and this deck (models,
extraction, input waveform), not between the cells, which the deck compares on one footing.

Input capacitance, the charge on the rising edge over VDD in the same deck at tt, ours against the
kit's: inv_1 2.62 / 2.42 fF, inv_2 4.35 / 4.70, inv_4 8.83 / 9.60, buf_1 2.68 / 2.23, buf_2 2.93 / 1.92,
buf_4 3.50 / 2.58. The buffers' inputs are 20 to 53 % above the kit's, since their first stage is a
finger of the output stage's width. The inverters' rising outputs have 5 to 7 % longer 20 to 80 %
slews at tt than the kit's (121 against 115 ps for inv_1), though their delays are shorter: the
pfet_01v8 starts to conduct earlier in the falling input ramp.

## Static gates

The six gates of the decoder and of any block's random logic. A device in a stack of two or three takes
twice ifr_inv_1's width of its kind (nfet 1.40 um, pfet 1.72 um), and since a stick row has one width,
the other devices of that row take it too; a row with no stack takes ifr_inv_1's widths (0.70 / 0.86 um).
So a stack of two pulls as ifr_inv_1's single device does, and a stack of three, ifr_nor3_1's pfets, with
1.5 times its resistance. The kit's `_1` gates keep their inverter's widths in a stack and use
pfet_01v8_hvt (Static cells, above), so ours are stronger in a stack and have larger inputs. Sizes and
transistors are what `python -m ifripple.sticks` printed; areas are the `CELL.area_um2` figures of
`signoff run signoff/ifripple.toml --only drc,abutment,lvs,pex,lef,original` (signoff 1.6c,
2026-12-21), in which all six passed every one of those checks.

| cell | nfet / pfet W (um) | size (um) | area (um2) | transistors | kit cell and its devices | kit size (um) |
|---|---|---|---|---|---|---|
| ifr_nand2_1 | 1.40 / 0.86 | 1.84 x 5.10 | 9.384 | 4 | nand2_1: 0.65 / 1.00 | 1.38 x 2.72 |
| ifr_nor2_1 | 0.70 / 1.72 | 1.84 x 5.10 | 9.384 | 4 | nor2_1: 0.65 / 1.00 | 1.38 x 2.72 |
| ifr_nand3_1 | 1.40 / 0.86 | 2.30 x 5.10 | 11.730 | 6 | nand3_1: 0.65 / 1.00 | 1.84 x 2.72 |
| ifr_nor3_1 | 0.70 / 1.72 | 2.30 x 5.10 | 11.730 | 6 | nor3_1: 0.65 / 1.00 | 1.84 x 2.72 |
| ifr_aoi21_1 | 1.40 / 1.72 | 2.30 x 5.10 | 11.730 | 6 | a21oi_1: 0.65 / 1.00 | 1.84 x 2.72 |
| ifr_oai21_1 | 1.40 / 1.72 | 2.30 x 5.10 | 11.730 | 6 | o21ai_1: 0.65 / 1.00, one pfet 0.70 | 1.84 x 2.72 |

Each gate is a site wider than the kit's: a poly contact's li1 pad keeps li.3 from the li1 of the contact
column beside it, as in the buffers above. Every input is a poly contact on a wire row below the well
line, where its li1 pad holds an mcon on met1 track 3 (y = 1.19 um); `tests/test_access.py` checks that
each signal pin of each cell's LEF offers such a landing clear of other nets' met1. ifr_nand2_1 and
ifr_nand3_1 had their inputs above the well line at first, between tracks 10 and 11, and were redrawn.

The rule against ifr_inv_1, from `python -m ifripple.char.compare --corner tt --load 0.06 ifr_inv_1
ifr_nand2_1 ifr_nor2_1 ifr_nand3_1 ifr_nor3_1 ifr_aoi21_1 ifr_oai21_1` and the same at ss, on the Liberty
now committed: the worst delay of any arc at an input slew of 150 ps and the grid's largest load, 60 fF,
over ifr_inv_1's (455.3 ps at tt, 578.0 ps at ss, both rising):

| cell | worst delay tt (ps) | over ifr_inv_1, tt | worst delay ss (ps) | over ifr_inv_1, ss |
|---|---|---|---|---|
| ifr_nand2_1 | 481.4 rise | 1.057 | 613.8 rise | 1.062 |
| ifr_nor2_1 | 483.5 rise | 1.062 | 622.4 rise | 1.077 |
| ifr_nand3_1 | 503.8 rise | 1.107 | 642.8 rise | 1.112 |
| ifr_nor3_1 | 729.3 rise | 1.602 | 959.8 rise | 1.661 |
| ifr_aoi21_1 | 519.4 rise | 1.141 | 672.3 rise | 1.163 |
| ifr_oai21_1 | 521.0 rise | 1.144 | 674.2 rise | 1.166 |

A stack of two stays within 1.17 times ifr_inv_1; the three pfets of ifr_nor3_1 are 1.60 and 1.66 times,
more than their 1.5 times the resistance, as the stack's inner nodes and its 1.72 um drains load it too.
Its ss Liberty states Y's max_capacitance as 46.7 fF, the load at which its slowest edge reaches the
library's 1.0 ns max_transition; every other gate keeps the grid's 60 fF at both corners. The comparison with the kit's
gates, figure by figure, is in reports/characterisation.md (Against the kit, Static gates).

## Build time

`make gds` for the eighteen cells takes 3.6 to 4.2 s on this machine with four simulations sharing its
cores (three runs of `/usr/bin/time make gds`: 3.69, 4.16, 3.64 s); the bound is 10 s.
