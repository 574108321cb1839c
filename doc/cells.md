# Cells

The library's cells, as the specification lists them (architecture, section 2). Dual-rail signals are
`xT`/`xF`; a pair is null (both low) in precharge and one-hot after evaluate. `PC` low precharges, high
evaluates. Ports follow sky130_fd_sc_hd: inputs, then VGND VNB VPB VPWR, then outputs.

| cell | ports | function | built |
|---|---|---|---|
| `ifr_tap` | VGND VPWR | nwell tie to VPWR, substrate tie to VGND | yes |
| `ifr_fill_1/2/4/8` | VGND VNB VPB VPWR | fill, 1 to 8 sites | yes |
| `ifr_cdone` | CT CF -> D | D = CT \| CF, static (NOR2 and inverter) | yes |
| `ifr_instage` | D POS NEG ZERO PC -> T F | T = D&POS \| !D&NEG, F = !D&POS \| D&NEG \| ZERO; at most one of POS, NEG, ZERO high | yes |
| `ifr_carry` | AT AF BT BF CIT CIF PC PCA -> XT XF COT COF S | X = A ^ B and S = XT&CIF \| XF&CIT on PC; COT = A&B \| XT&CIT, COF = !A&!B \| XT&CIF on PCA | yes |
| `ifr_mdslice` | PC LOG -> MD | matched delay of the logical path, k equal stages | yes, k = 4 |
| `ifr_logic` | AT BT XT FAND FOR FXOR PC -> L | L = FAND & AT & BT \| FOR & (AT \| BT) \| FXOR & XT, one footed rail; FAND, FOR, FXOR one-hot or all low | yes |
| `ifr_outmux` | S L -> Y | Y = S \| L, static (NOR2 and driver), sized for Y's 50 fF | yes |
| `ifr_ctree` | D0 D1 D2 D3 -> Z | C-element node of the completion tree: Z rises when all inputs are high, falls when all are low, and holds otherwise; an unused input is tied to a used one | yes |
| `ifr_pcbuf` | REQ ADD -> PC PCA | precharge buffer: PC = REQ, PCA = REQ & ADD, sized for nine slices | yes |
| `ifr_nand2_1` | A B -> Y | Y = !(A & B), static, drive 1 | yes |
| `ifr_nor2_1` | A B -> Y | Y = !(A \| B), static, drive 1 | yes |
| `ifr_nand3_1` | A B C -> Y | Y = !(A & B & C), static, drive 1 | yes |
| `ifr_nor3_1` | A B C -> Y | Y = !(A \| B \| C), static, drive 1 | yes |
| `ifr_aoi21_1` | A1 A2 B1 -> Y | Y = !(A1 & A2 \| B1), static, drive 1 | yes |
| `ifr_oai21_1` | A1 A2 B1 -> Y | Y = !((A1 \| A2) & B1), static, drive 1 | yes |
| `ifr_donesel` | TREE MD -> DONE | DONE = TREE delayed \| MD delayed, each edge through its own chain, no select | yes, one stage a chain |
| `ifr_inv_1/2/4` | A -> Y | Y = !A, static inverter, drive 1, 2, 4 | yes |
| `ifr_buf_1/2/4` | A -> Y | Y = A, two static inverters, drive 1, 2, 4 | yes |
| `ifr_tie` | -> HI LO | HI = 1, LO = 0, each through a transistor whose gate a diode-connected transistor holds | yes |

## The matched-delay slice

ifr_mdslice copies the slowest logical path stage by stage: the input stage's true rail, the carry
cell's X rail and the logic cell's XOR rail (XT over FXOR), each a footed domino rail with its keeper
and an output inverter of the same sizes, then the output mux's NOR and driver into a copy of Y's
load, then k buffers of two inverters, which delay both edges alike. LOG stands where the copied
rails have their settled operand and control nfets, so the copy fires only in logical operations and
costs nothing in an add.

The copy differs from the path in three ways, all covered by the k stages and measured by the slice
bench's matched-delay margin:

- the logic rail's copy has the XOR branch only, so its dynamic node lacks the drains of the AND and
  OR branches;
- the NOR copy has no S nfet, and both of its pfets switch together, where the real S pfet is on
  already;
- the driver is one finger of the output mux's two, into half of Y's 50 fF: six columns of gate
  capacitors of both kinds on D0, so that the load holds over the whole swing.

k is the stick diagram's `param k` and the circuit's `MDSLICE_STAGES`; it is to be the fewest stages
that meet the done margins at every corner, which only the macro's benches can tell. As drawn, k = 4,
the fewest that the slice bench finds Y settled before MD rises at tt and ss (reports/cells.md).

## The precharge buffer

ifr_pcbuf drives PC through an inverter and a driver of six fingers (nfet 0.75 um, pfet 1.5 um each), and
PCA through a NAND2 of REQ and ADD (nfets 0.55 um in series, REQ next to the output, pfets 0.75 um) and a
driver of two fingers (nfet 0.9 um, pfet 1.0 um). It has 10 devices, 22 gates as drawn, in 9.20 x 5.10
um.

Each output drives the clocks of nine slices, one more than the eight bits of ifr_alu8 (architecture,
sections 2 and 4), and met1 across nine columns of the slice's widest row (ifr_carry, ifr_cdone and
ifr_tap, 26.68 um in their LEF). Pin capacitances are those of the committed tt Liberty, and the wire is
the kit's met1 at 0.0847 fF a um, as the slice bench takes it:

| output | pins in each slice | pins once | wire | load |
|---|---|---|---|---|
| PC | two ifr_instage PC, ifr_carry PC, ifr_logic PC: 16.35 fF | ifr_mdslice PC: 6.99 fF | 20.35 fF | 174.4 fF |
| PCA | ifr_carry PCA: 3.79 fF | the carry-in ifr_instage's PC: 4.49 fF | 20.35 fF | 59.0 fF |

The Liberty states these loads as max_capacitance, rounded up: 174.5 and 59.0 fF. The cell's tables run
to 200 fF, past the library's 60 fF grid, from the `loads` of its entry in ifripple/cells.py.

With REQ slews of 150 ps, PCA rises after PC and falls before it, so that it is high only while PC is.
With a slower REQ, up to its max_transition, the rising order is not held: device mismatch can make PCA
rise first. The carry pair's other inputs are then still null, since they come from PC-clocked cells, the
operand rails and its own X pair. When PCA rises after PC, those inputs are already in evaluate, null or
rising, and the pair's delay is ifr_carry's PCA arc, which its Liberty takes with PC high. When PCA falls
first, the pair precharges before its inputs reset, which its foot makes safe. A PCA still high after PC
falls would leave the pair evaluating while its X pair precharges, the state that ifr_carry's legal
condition (`PC | !PCA`) rules out of its logic check and Liberty. The order is set by sizing: the NAND's
narrow series nfets delay PCA's rise, and its driver's wide nfet brings its fall early. Gating the NAND
with PC as well would make the rising order certain by construction, but in a schematic sketch (a
hand-written ngspice deck, not kept) it put PCA's rise about 225 ps after PC's at tt.

`python -m ifripple.bench.pcbuf` on the extracted cell puts the loads above on PC and PCA as single
capacitors and drives REQ with 150 ps slews (20 to 80 %) through an add and then a logical operation.
The skews are positive when PCA's high time lies inside PC's; the bench exits 1 if either is negative,
or if PCA passes 10 % of VDD in the logical operation (output in reports/ifr_pcbuf_bench.txt).

| corner | REQ rise to PC (ps) | REQ rise to PCA (ps) | rise skew (ps) | REQ fall to PC (ps) | REQ fall to PCA (ps) | fall skew (ps) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 274.0 | 335.0 | 61.0 | 292.0 | 245.7 | 46.3 |
| ss, 1.60 V, 100 C | 369.7 | 466.6 | 96.9 | 392.3 | 332.3 | 60.0 |

PC's 20 to 80 % slews are 171 ps rising and 127 ps falling at tt, 222 and 189 ps at ss; PCA's are 258 and
105 ps at tt, 335 and 156 ps at ss. In the logical operation PCA peaks at 0.02 % of VDD. At the loads of
five slices (`--slices 5`, ifr_alu4: PC 100.0 fF, PCA 34.8 fF) the skews are 39.3 and 38.8 ps at tt, 69.2
and 48.9 ps at ss. The loads sit at the cell's pins: the routed wires' resistance, which delays the far
end of PC more than that of PCA, is not in these figures.

## The done select

ifr_donesel gives DONE = TREE | MD, TREE from the completion tree's root and MD from the matched-delay
slice, with each edge of each input delayed by a chain of its own and no select, so that a change of
operation class during precharge cannot move DONE (design review, row 13). For each input, a NAND2 of
the input and its rise chain, `tree_up_n` or `md_up_n`, goes low once the input has been high for the
chain's delay. DONE is a NAND4 of both such nodes and their fall chains: it rises as soon as either
node falls, and falls once both nodes and their fall chains are high, so only after both inputs have
been low for their fall chains' delays. Each chain is buffers of two inverters of 0.42 um devices; the
NAND4's are 0.84 um.

The four chains' lengths are the stick diagram's params `tree_rise`, `tree_fall`, `md_rise` and
`md_fall`, and the same arguments of `donesel()` in ifripple/circuits/cells.py (`DONESEL_STAGES`). They
are one stage each, the fewest the cell allows, until the macro's done and reset margin benches set
them. At one stage a chain the cell has 32 transistors in 12.42 x 5.10 um. Each stage adds 4 transistors
and 1.61 um, and on the extracted cell about 130 ps to a rising edge and 145 to 170 ps to a falling one
at tt (205 and 230 to 270 ps at ss), from the bench below on a layout with two stages a chain, compiled
and extracted for this and not kept. The far column (ifr_mdslice at k = 4, 54 transistors; ifr_donesel,
32; the tree's root ifr_ctree, 20) is held to 150, which leaves 44 for longer chains, eleven stages.

`python -m ifripple.bench.donesel` on the extracted cell drives TREE and MD as the macro does: a logical
operation (MD rises and falls, TREE stays low), an add (TREE rises and falls), and a logical operation
again, each source high for 5 ns with 150 ps slews, 1 fF on DONE. It exits 1 if DONE falls before the
later of the two inputs' falls in either change of class, or if DONE moves more than once up and once
down a cycle (output in reports/ifr_donesel_bench.txt). Delays are from the input to DONE at 50 %:

| corner | TREE rise (ps) | TREE fall (ps) | MD rise (ps) | MD fall (ps) | DONE fall after both inputs, logical to add (ps) | add to logical (ps) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 352.3 | 409.6 | 334.3 | 395.0 | 395.0 | 409.6 |
| ss, 1.60 V, 100 C | 556.4 | 611.0 | 528.8 | 591.6 | 591.6 | 611.0 |

DONE made no extra edge at either corner. On the schematic the same delays are about half these (176 to
222 ps at tt): the extracted cell's wiring (1.3 to 3.8 fF a node) and drain junctions, which the
schematic leaves out, double them.

## The completion node

ifr_ctree drives its state node X_Z at all times and never against itself. The four inputs in series
pull X_Z from either rail, D0 next to the rail and D3 next to X_Z; otherwise a hold branch keeps it,
an nfet or pfet on Z over the four inputs in parallel, which conducts only while the stack of its row
is off. An inverter makes Z. That is 20 transistors, 8 more than the stacks with a weak keeper, whose
long gates load Z and whose fight with the four-high pfet stack made the cell two to three times
slower (Cells built, ifr_ctree).

Its Liberty holds the state as a `statetable` on the internal node IQ, one row an input state (set,
cleared or held), with Z's `state_function` and `internal_node` naming IQ. Each input has two arcs
into Z: its rise with the other three high, its fall with the other three low, each with its `when`.
The Verilog model is a latch of IQ, set where all inputs are high and cleared where all are low; it
starts unknown until they first agree, as the kit's latches do.

## The opcode decoder

The decoder is random logic that runs once an operation, so it is written as RTL, `rtl/ifr_opdec.v`,
and synthesised onto the static cells rather than drawn (architecture, section 2). Two nets hold each
operand's complement choice: ACOMP for RSB and RSC, BCOMP for SUB, SBC, CMP, BIC and MVN. The operand
controls are made from them: ANEG = ACOMP, APOS = !(ACOMP | AZERO), BNEG = BCOMP, BPOS = !BCOMP. The
planted fault op_swap exchanges ACOMP and BCOMP in those four lines, which makes SUB an RSB; CSEL is
decoded from the opcode and reads neither.

| port | direction | function |
|---|---|---|
| OP[3:0] | in | opcode of Table 1; OP[0] is the least significant bit |
| CIN | in | the macro's carry-in |
| APOS, ANEG, AZERO | out | operand A as is, complemented or zero, one-hot; to the A operand's ifr_instage cells |
| BPOS, BNEG | out | operand B as is or complemented, one-hot; to the B operand's ifr_instage cells |
| ADD, LOG | out | an add, or a logical operation; to ifr_pcbuf ADD and ifr_mdslice LOG |
| FAND, FOR, FXOR | out | the logical function, one-hot in a logical operation and all low in an add; to ifr_logic |
| CSEL | out | the carry-in: 1 for SUB, RSB and CMP, CIN for ADC, SBC and RSC, 0 otherwise; to the carry-in ifr_instage's D |

Every output leaves through a line driver of its own, an `ifr_buf_4` instantiated in the RTL and kept
through synthesis, so that no control line also feeds a gate inside the decoder: ABC sees only the
driver's input and cannot make one line from another (Design review of the plan, row 24). The macro's
tiler adds repeaters of the same drive where a line needs them (architecture, section 4).

`make decoder` synthesises it. In a fresh TMPDIR under /tmp for each run (Yosys finds a parsed Liberty
again by its path there), it runs `yosys -c rtl/ifr_opdec.tcl -- $(LIB_DIR)/ifripple__tt_025C_1v80.lib
rtl/ifr_opdec.v`, which reads the Liberty's cells as black boxes for the drivers, runs `synth -flatten`
and `abc -liberty` on the tt Liberty, whose reader skips every cell marked `dont_use`, and maps any
constant onto ifr_tie with `hilomap` (the decoder has none). `python -m ifripple.decoder` then reads
the gate netlist and stops the make unless every cell is a static cell a synthesis tool may pick,
every output comes from its own ifr_buf_4 and is read by no cell, and the 32 input states (16 opcodes
x CIN) give `ifripple.alu.controls`. Only then is `netlists/ifr_opdec.v` written, its first line naming
the command. A missing yosys, venv or Liberty stops the make as well.

The committed netlist, from `make decoder` on the tt Liberty in lib/, has 30 cells: 19 gates and the 11
line drivers. Widths are the cells' LEF SIZE in lef/, all 5.10 um tall:

| cell | count | width (um) | total width (um) |
|---|---|---|---|
| ifr_inv_1 | 5 | 1.38 | 6.90 |
| ifr_nand2_1 | 1 | 1.84 | 1.84 |
| ifr_nor2_1 | 4 | 1.84 | 7.36 |
| ifr_nor3_1 | 3 | 2.30 | 6.90 |
| ifr_aoi21_1 | 4 | 2.30 | 9.20 |
| ifr_oai21_1 | 2 | 2.30 | 4.60 |
| ifr_buf_4 | 11 | 3.22 | 35.42 |
| all | 30 | | 72.22 |

That is 368.32 um2, as `python -m ifripple.decoder netlists/ifr_opdec.v` prints it (make decoder runs
the same on each new netlist). ABC picked no ifr_nand3_1. The longest path from an input to an output
is four cells, three gates and the line driver: on CSEL (OP[2], ifr_inv_1, ifr_oai21_1, ifr_nor2_1),
FAND (OP[1], ifr_nor2_1, ifr_aoi21_1, ifr_nor3_1), APOS, BPOS and LOG.

## Decoder loads

Each decoder output drives a control line along its row across the macro's N + 1 columns (architecture,
section 4). Its load is the input pins it reaches, from the corner's Liberty, and the line's met1. A
column is as wide as the slice's widest row, row 1: ifr_carry, ifr_cdone and ifr_tap, 23.92 + 2.30 +
0.46 = 26.68 um from their LEF. The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) gives met1 at its
minimum width of 0.14 um 25.8 aF/um2 of area and 40.6 aF/um of each edge, 0.085 fF/um, so every line
has 11.3, 20.4 and 74.6 fF of wire at N = 4, 8 and 32. ADD and CSEL stay in column 0 by the floorplan,
but their wire is taken at the macro's width until the tiler places them. The LEF's figures are to the
substrate alone; a routed line beside its neighbours has more, which the macro's extraction is to show.
The wire is one lumped capacitance, without its resistance.

| line | receivers | pins at N = 4 / 8 / 32 (fF) | load, pins and wire, at N = 4 / 8 / 32 (fF) |
|---|---|---|---|
| APOS | N ifr_instage POS, the A operand's | 9.3 / 18.6 / 74.6 | 20.6 / 39.0 / 149.2 |
| ANEG | N ifr_instage NEG, the A operand's | 7.7 / 15.3 / 61.4 | 19.0 / 35.7 / 136.0 |
| AZERO | N ifr_instage ZERO, the A operand's | 4.5 / 8.9 / 35.7 | 15.8 / 29.3 / 110.3 |
| BPOS | N ifr_instage POS, the B operand's | 9.3 / 18.6 / 74.6 | 20.6 / 39.0 / 149.2 |
| BNEG | N ifr_instage NEG, the B operand's | 7.7 / 15.3 / 61.4 | 19.0 / 35.7 / 136.0 |
| ADD | ifr_pcbuf ADD | 3.1 / 3.1 / 3.1 | 14.4 / 23.4 / 77.7 |
| LOG | ifr_mdslice LOG, in the far column | 4.8 / 4.8 / 4.8 | 16.1 / 25.1 / 79.4 |
| FAND | N ifr_logic FAND | 4.7 / 9.3 / 37.2 | 16.0 / 29.6 / 111.8 |
| FOR | N ifr_logic FOR | 5.8 / 11.5 / 46.1 | 17.1 / 31.9 / 120.7 |
| FXOR | N ifr_logic FXOR | 3.8 / 7.5 / 30.2 | 15.1 / 27.9 / 104.8 |
| CSEL | the carry-in ifr_instage's D | 5.4 / 5.4 / 5.4 | 16.7 / 25.7 / 80.0 |

The pins are the tt Liberty's; the ss Liberty's give loads at most 0.4 fF less. ifr_instage's POS, 2.3 fF,
is the heaviest pin: its li1 runs on past the channel to a met1 track, where the router can reach it
(reports/cells.md, Cells built).

The decoder bench, `python -m ifripple.bench.decoder` (`make decoder-bench`, a stage of `make check`),
simulates the committed gate netlist on the gates' extracted netlists in ngspice with every output on
its line's load; it never runs unloaded, as a setup time taken from an unloaded run would be short
(Design review of the plan, row 25). The inputs step through the 32 states (16 opcodes x CIN) in a Gray
code, so that one input moves into each state and every input moves both ways, each with a 150 ps ramp
(20 to 80 %), and each state is held 3 ns. At the end of each state every output must lie within 10 %
of its rail from `ifripple.alu.controls`; the bench fails on a wrong output. The settle time runs from
the moving input at 50 % to the output's last entry within 10 % of its final rail; slews are between
the Liberty's 20 and 80 % thresholds. From the run in reports/decoder_bench.txt (`make decoder-bench`,
2026-12-21, the Liberty now committed):

| N | slowest settle, tt (ps) | largest slew, tt (ps) | slowest settle, ss (ps) | largest slew, ss (ps) |
|---|---|---|---|---|
| 4 | 551 | 66 | 767 | 88 |
| 8 | 606 | 111 | 836 | 143 |
| 32 | 1029 | 382 | 1358 | 487 |

Every output met its level in every state at both corners and all three widths. The slowest settle is
FAND rising, into TST with CIN = 1 as OP[0] falls, at N = 4 and 8; at N = 32 it is APOS rising, into BIC
with CIN = 1, and the largest slew is APOS's rising edge. Only one input moves into each state; the
macro's environment moves OP and CIN together, which the bench does not run.
tests/test_decoder_bench.py compares OpenSTA's slowest path through the same netlist, with the same
loads and input slew on the tt Liberty, with the bench's slowest 50 % delay of the same output and edge
at tt and N = 8, within 5 % or 10 ps.

At N = 32 every line passes ifr_buf_4's max_capacitance of 60 fF, with 77.7 fF (ADD) to 149.2 fF (APOS
and BPOS) at tt, though no slew reaches the Liberty's max_transition of 1.0 ns. APOS and BPOS add 2.33 fF
of pins and 2.26 fF of wire a column, so one driver carries them within 60 fF up to N = 12: the tiler's
repeaters (architecture, section 4) are needed at N = 32 and not at N = 4 or 8.

## Output loads

The done and reset margins hold only at a stated load on the outputs that DONE vouches for. The macro's
outputs carry these limits, stated in its Liberty as max_capacitance:

| output | max_capacitance |
|---|---|
| Y[i] | 50 fF |
| COT, COF | 20 fF |

Every bench that measures done_margin_ps or reset_margin_ps loads Y, COT and COF with these values and
leaves DONE with no load but the probe, and the delay chains of `ifr_donesel` and `ifr_mdslice` are sized
there. `ifr_outmux` is sized to drive 50 fF. ifr_carry's Liberty already states its limit; its tables
run on to 60 fF, like every other output's but ifr_pcbuf's.
