# Cells

The library's cells, as the specification lists them (architecture, section 2). Dual-rail signals are
`xT`/`xF`; a pair is null (both low) in precharge and one-hot after evaluate. `PC` low precharges, high
evaluates. Ports follow sky130_fd_sc_hd: inputs, then VGND VNB VPB VPWR, then outputs.

| cell | ports | function | built |
|---|---|---|---|
| `ifr_tap` | VGND VPWR | nwell tie to VPWR, substrate tie to VGND | yes |
| `ifr_fill_1/2/4/8` | VGND VNB VPB VPWR | fill, 1 to 8 sites | yes |
| `ifr_cdone` | CT CF -> D | D = CT \| CF, static (NOR2 and inverter) | yes |
| `ifr_instage` | D POS NEG ZERO PC -> T F | T = D&POS \| !D&NEG, F = !D&POS \| D&NEG \| ZERO; POS, NEG, ZERO one-hot | yes |
| `ifr_carry` | AT AF BT BF CIT CIF PC PCA -> XT XF COT COF S | X = A ^ B and S = XT&CIF \| XF&CIT on PC; COT = A&B \| XT&CIT, COF = !A&!B \| XT&CIF on PCA | yes |
| `ifr_mdslice` | PC LOG -> MD | matched delay of the logical path, k equal stages | yes, k = 2 |
| `ifr_logic` | AT BT XT FAND FOR FXOR PC -> L | L = FAND & AT & BT \| FOR & (AT \| BT) \| FXOR & XT, one footed rail; FAND, FOR, FXOR one-hot or all low | yes |
| `ifr_outmux` | S L -> Y | Y = S \| L, static (NOR2 and driver), sized for Y's 50 fF | yes |
| `ifr_ctree` | D0 D1 D2 D3 -> Z | C-element node of the completion tree: Z rises when all inputs are high, falls when all are low, and holds otherwise; an unused input is tied to a used one | yes |
| `ifr_pcbuf` | REQ ADD -> PC PCA | precharge buffer: PC = REQ, PCA = REQ & ADD, sized for nine slices | yes |
| `ifr_opdec` | OP0 OP1 OP2 OP3 CIN -> APOS ANEG AZERO BPOS BNEG ADD LOG FAND FOR FXOR CSEL | opcode decoder, Table 1 of the Garside paper (`ifripple.alu.controls`), static | yes |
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
driver of two fingers (nfet 0.9 um, pfet 1.0 um). It has 10 devices, 22 gates as drawn, in 7.82 x 5.10
um.

Each output drives the clocks of nine slices, one more than the eight bits of ifr_alu8 (architecture,
sections 2 and 4), and met1 across nine columns of the slice's widest row (ifr_carry, ifr_cdone and
ifr_tap, 25.76 um in their LEF). Pin capacitances are those of the committed tt Liberty, and the wire is
the kit's met1 at 0.0847 fF a um, as the slice bench takes it:

| output | pins in each slice | pins once | wire | load |
|---|---|---|---|---|
| PC | two ifr_instage PC, ifr_carry PC, ifr_logic PC: 13.33 fF | ifr_mdslice PC: 6.97 fF | 19.65 fF | 146.6 fF |
| PCA | ifr_carry PCA: 3.15 fF | the carry-in ifr_instage's PC: 3.20 fF | 19.65 fF | 51.2 fF |

The Liberty states these loads as max_capacitance, 146.6 and 51.2 fF. The cell's tables run to 160 fF,
past the library's 60 fF grid, from the `loads` of its entry in ifripple/cells.py.

PCA rises after PC and falls before it, so that it is high only while PC is. The carry pair's inputs
come from PC-clocked cells, the operand rails and its own X pair. When PCA rises after PC, those inputs
are already in evaluate, null or rising, and the pair's delay is ifr_carry's PCA arc, which its Liberty
takes with PC high. When PCA falls first, the pair precharges before its inputs reset, which its foot
makes safe. A PCA still high after PC falls would leave the pair evaluating while its X pair precharges,
the state that ifr_carry's legal condition (`PC | !PCA`) rules out of its logic check and Liberty. The
order is set by sizing: the NAND's narrow series nfets delay PCA's rise, and its driver's wide nfet
brings its fall early. Gating the NAND with PC as well would make the rising order certain by
construction, but in a schematic sketch (a hand-written ngspice deck, not kept) it put PCA's rise about
225 ps after PC's at tt.

`python -m ifripple.bench.pcbuf` on the extracted cell puts the loads above on PC and PCA as single
capacitors and drives REQ with 150 ps slews (20 to 80 %) through an add and then a logical operation.
The skews are positive when PCA's high time lies inside PC's; the bench exits 1 if either is negative,
or if PCA passes 10 % of VDD in the logical operation (output in reports/ifr_pcbuf_bench.txt).

| corner | REQ rise to PC (ps) | REQ rise to PCA (ps) | rise skew (ps) | REQ fall to PC (ps) | REQ fall to PCA (ps) | fall skew (ps) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 255.1 | 309.8 | 54.7 | 276.3 | 232.9 | 43.4 |
| ss, 1.60 V, 100 C | 344.9 | 432.5 | 87.6 | 368.9 | 313.2 | 55.7 |

PC's 20 to 80 % slews are 145 ps rising and 111 ps falling at tt, 189 and 164 ps at ss; PCA's are 226 and
94 ps at tt, 294 and 139 ps at ss. In the logical operation PCA peaks at 0.02 % of VDD. At the loads of
five slices (`--slices 5`, ifr_alu4: PC 83.1 fF, PCA 29.9 fF) the skews are 33.6 and 38.1 ps at tt, 60.7
and 48.0 ps at ss. The loads sit at the cell's pins: the routed wires' resistance, which delays the far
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

ifr_opdec is static CMOS. OP0 is the opcode's least significant bit, as sky130_fd_sc_hd's mux4 names
its selects S0 and S1. The outputs are built from a few shared terms:

| net | function | opcodes | read by |
|---|---|---|---|
| OP0_N, OP1_N, OP2_N | one inverter an input | | the gates below |
| UPPER, UPPER_N | OP3 & OP2 | ORR, MOV, BIC, MVN | AZERO, FOR, ADD, BCOMP, CSEL |
| AND_EOR | !OP2 & !OP1 | AND, EOR, TST, TEQ | ADD, FXOR |
| ACOMP | !OP3 & OP1 & OP0 | RSB, RSC | ANEG, APOS, CSEL |
| BCOMP | OP1 & (!OP0 \| UPPER) | SUB, SBC, CMP, BIC, MVN | BPOS, BNEG, CSEL |

ANEG is ACOMP through two inverters and APOS = !(ACOMP | AZERO); BNEG is BCOMP through two inverters
and BPOS its inverse. An exchange of ACOMP and BCOMP at those readers (the planted fault op_swap) makes
SUB an RSB. ADD = !(UPPER | AND_EOR) and LOG its inverse. FXOR = AND_EOR & OP0, FOR = UPPER & (!OP1 |
OP0), and FAND = LOG & !FOR & !FXOR, the logical operations left. The carry-in is CSEL = !UPPER & (CIN
| !OP2) & (ACOMP | BCOMP | OP2 & OP0): within opcodes 0 to B the last term holds for SUB, RSB, ADC,
SBC, RSC and CMP, and !OP2 passes the fixed 1 of SUB, RSB and CMP. It reads ACOMP and BCOMP alike, so
op_swap leaves it.

The cell has 98 devices, 109 gates as drawn, against an aim of about 90: 22 are the eleven output
drivers, one inverter each, with its pfet in two fingers. Sharing is the trade for depth: FAND from
ADD_N, FOR_N and FXOR_N is a NAND3 where its own decode takes a gate of eight devices but waits for the
other two, and ADD is a NOR2 of UPPER and AND_EOR, which AZERO, FOR, FXOR, BCOMP and CSEL read too. Complex gates as the
last stage of AZERO and APOS (a NOR2 and an AOI21) would save four devices more, but with series pfets
they need twice the pfet width for the same drive, and so more gates as drawn. CSEL's gate, 14
devices, is the largest.

The layout is one strip of p and n rows, 0.5 um and 0.42 um, with a channel of eight met1 rows between
them: eight is the most that fits, and only with pfets no wider than 0.5 um, so every driver's pfet is
two fingers. At 46.00 um the cell is wider than two taps 15 um apart can serve, so a tap slice in its
middle ties the wells to VPB and VNB (doc/sticks.md, Taps among devices).

## Decoder loads

Each decoder output drives a control line across the macro's N + 1 = 9 columns for N = 8. The estimate
is the receivers' pin capacitance from the committed tt Liberty plus met1 over the macro's width. The
slice's widest row is row 1, ifr_carry, ifr_cdone and ifr_tap, 23.00 + 2.30 + 0.46 = 25.76 um, so the
line is 9 x 25.76 = 231.8 um long. The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) gives met1 at its
minimum width of 0.14 um 25.8 aF/um2 of area and 40.6 aF/um of each edge, 0.085 fF/um (met2, 0.078
fF/um), so the wire is 19.6 fF. Each output's max_capacitance is its estimate rounded up to 5 fF:

| output | receivers | pins (fF) | estimate (fF) | max_capacitance (fF) |
|---|---|---|---|---|
| APOS, BPOS | 8 ifr_instage POS | 6.6 | 26.2 | 30 |
| ANEG, BNEG | 8 ifr_instage NEG | 6.6 | 26.3 | 30 |
| AZERO | 8 ifr_instage ZERO (the A operand's) | 6.2 | 25.9 | 30 |
| ADD | ifr_pcbuf ADD | 2.5 | 22.1 | 25 |
| LOG | ifr_mdslice LOG, in the far column | 4.4 | 24.0 | 25 |
| FAND | 8 ifr_logic FAND | 6.6 | 26.2 | 30 |
| FOR | 8 ifr_logic FOR | 9.3 | 28.9 | 30 |
| FXOR | 8 ifr_logic FXOR | 9.7 | 29.4 | 30 |
| CSEL | the carry-in ifr_instage's D | 4.3 | 23.9 | 25 |

ADD and CSEL stay in column 0 by the floorplan, but their wire is taken at the macro's width until the
tiler places them. The LEF's figures are to the substrate alone; a routed line beside its neighbours
has more, which the macro's extraction is to show. At N = 32 the lines are 3.7 times as long, past these
drivers' limits: the control column will need buffers there.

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
