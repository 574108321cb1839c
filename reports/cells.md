# Cells built

Areas are the `CELL.area_um2` figures of `signoff run signoff/ifripple.toml` (signoff 1.6c, the run
of `make check` on 2026-12-20); sizes and transistor counts are what `python -m ifripple.sticks`
printed in the same build. The kit's cells are sky130_fd_sc_hd, 2.72 um tall, areas from their LEF
SIZE. Our template is 5.10 um tall, so a one-site cell is 1.875 times the kit's.

| cell | size (um) | area (um2) | transistors | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|
| ifr_tap | 0.46 x 5.10 | 2.346 | 0 | tapvpwrvgnd_1 | 1.251 |
| ifr_fill_1 | 0.46 x 5.10 | 2.346 | 0 | fill_1 | 1.251 |
| ifr_fill_2 | 0.92 x 5.10 | 4.692 | 0 | fill_2 | 2.502 |
| ifr_fill_4 | 1.84 x 5.10 | 9.384 | 0 | fill_4 | 5.005 |
| ifr_fill_8 | 3.68 x 5.10 | 18.768 | 0 | fill_8 | 10.010 |
| ifr_cdone | 2.30 x 5.10 | 11.730 | 6 | or2_1 (2.30 x 2.72) | 6.256 |
| ifr_instage | 11.96 x 5.10 | 60.996 | 27 | xor2_1 (3.22 x 2.72), which makes only D ^ INV | 8.758 |
| ifr_mdslice (k = 2) | 13.80 x 5.10 | 70.380 | 29 | none: a delay line | |
| ifr_carry | 28.98 x 5.10 | 147.798 | 62 | fa_1 (7.36 x 2.72), a static full adder | 20.019 |

ifr_carry is the widest cell (63 sites). Each of its six rails (XT, XF, COT, COF, ST, SF) is its own
two-branch nfet stack with the dynamic node between the branches and a foot at each end, plus a
precharge pfet, a keeper and an output inverter: 38 nfets in the stacks and 24 around them. Stacks that
share transistors between rails were tried first: their inner nodes need wires, and in one n row and
one p row with a met1 channel between, the densest column then had 10 nets crossing it against the
8 met1 rows that fit (the search over block orders is not kept). Without shared inner nodes the
densest column has 8. COT and COF generate and kill through XF, A and ADD, so their deepest stack
is four nfets high.

ifr_cdone has the kit's or2_1 width; the rest of its height is the template's, which is sized for the
dual-rail domino cells. Its nfets are 0.36 um, so its schematic names `sky130_fd_pr__special_nfet_01v8`
and LVS and the logic check simulate that device.

ifr_instage is laid out in one n row and one p row with a routed met1 channel between them; it is wide
(26 sites). Its circuit: inverters of D, INV, X and ZERO (8), a transmission-gate XOR X = D ^ INV (4),
and two footed domino rails, T pulled down by ZN and X (3 nfets), F by ZERO or XN (two branches, each
on its own foot, 4 nfets); each rail has a precharge pfet, a pfet_01v8_hvt keeper and an output
inverter (4). The architecture's transistor budget is at most 120 a bit slice: two input stages take 54 and the
carry 62, 116 before the logic cell, the output mux and the completion node.

## ifr_instage delay

From `python -m ifripple.bench.domino ifr_instage --netlist build/extracted/ifr_instage.spice`, on the
netlist that `signoff extract` wrote from the layout (2026-12-20, ngspice 45, the kit's combined
models; full output in reports/ifr_instage_delay.txt). Inputs D, INV, ZERO are held; PC rises and falls
with a 50 ps ramp; each output carries 2 fF. Delays are 50 % of PC to 50 % of the output, the worst of
the four input cases (two for each rail).

| corner | PC rise to T rise (ps) | PC rise to F rise (ps) | PC fall to T fall (ps) | PC fall to F fall (ps) |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 235.2 | 186.0 | 157.5 | 146.0 |
| ss, 1.60 V, 100 C | 395.4 | 300.4 | 237.3 | 222.9 |
| ss, 1.60 V, 125 C | 398.0 | 300.5 | 233.9 | 219.6 |

In every case and corner the rising rail reached 100 % of VDD before PC fell, and the other rail stayed
under 3 % of VDD (2.8 % at most). The bench's limits are the logic check's: the rising rail within 10 %
of VDD before PC falls, the other never above 10 %; it exits non-zero on a miss, and this run passed.

## ifr_mdslice delay

The same bench, `python -m ifripple.bench.domino ifr_mdslice --netlist build/extracted/ifr_mdslice.spice`
(2026-12-20; output in reports/ifr_mdslice_delay.txt), with LOG held high, and again with LOG low:

| corner | PC rise to MD rise (ps) | PC fall to MD fall (ps) | MD with LOG low, peak |
|---|---|---|---|
| tt, 1.80 V, 25 C | 955.5 | 503.3 | under 0.001 % of VDD |
| ss, 1.60 V, 100 C | 1603 | 790.5 | under 0.001 % of VDD |
| ss, 1.60 V, 125 C | 1601 | 778.7 | under 0.001 % of VDD |

These are the slice alone with 2 fF on MD. Whether k = 2 meets the done margin, and whether one stage
fewer fails it, is for the macro's benches (smoke8, exh4 and rand8) to show.

## ifr_carry delay

The same bench, `python -m ifripple.bench.domino ifr_carry --netlist build/extracted/ifr_carry.spice`
(2026-12-20; output in reports/ifr_carry_delay.txt). Rail inputs are held from the start, so each
delay includes the X stage ahead of the carry and sum stages; PC rise to the rail's rise, worst over
the cases that raise it:

| corner | XT | XF | COT | COF | ST | SF |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 376.7 | 331.6 | 708.6 | 692.7 | 701.7 | 649.2 |
| ss, 1.60 V, 100 C | 621.6 | 547.6 | 1191 | 1175 | 1181 | 1088 |
| ss, 1.60 V, 125 C | 622.8 | 548.0 | 1190 | 1177 | 1180 | 1088 |

The four-high generate stack (XF, AT, ADD and the foot) evaluates at ss, 100 C and 125 C: COT rises to
100 % of VDD in the generate case. While PC rises, XF, which is to stay low in the xor case, peaks at
9.1 % of VDD at tt and 12.4 % at ss, 125 C, and falls back within 150 ps; in every other case the rail
that stays low peaks under 3.3 %. The bench therefore fails ifr_carry at ss, 100 C and 125 C (xor
case, other_peak_pct 12.12 and 12.43 against its limit of 10; the run's last lines). The cause is not
established; this is open (signoff/pending, brief:carry:pc_coupling).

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

## Build time

`make gds` for the nine cells takes 0.5 to 0.6 s on this machine (three runs of
`/usr/bin/time make gds`: 0.51, 0.58, 0.64 s); the bound is 10 s.
