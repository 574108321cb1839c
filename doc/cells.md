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
| `ifr_ctree` | D0 D1 D2 D3 -> Z | C-element node of the completion tree | no |
| `ifr_pcbuf` | REQ ADD -> PC PCA | precharge buffer: PC = REQ, PCA = REQ & ADD | no |
| `ifr_opdec` | OP[3:0] CIN -> APOS ANEG AZERO BPOS BNEG ADD LOG FAND FOR FXOR CSEL | opcode decoder, Table 1 of the Garside paper (`ifripple.alu`) | no |
| `ifr_donesel` | TREE MD -> DONE | DONE = TREE delayed \| MD delayed, each edge through its own chain, no select | no |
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
run on to 60 fF, like every other output's.
