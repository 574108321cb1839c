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

ifr_cdone has the kit's or2_1 width; the rest of its height is the template's, which is sized for the
dual-rail domino cells and their tall nfet stacks.

## Build time

`make gds` for these six cells takes 0.23 s on this machine (three runs of `/usr/bin/time make gds`:
0.26, 0.23, 0.23 s); the issue's bound is 10 s.
