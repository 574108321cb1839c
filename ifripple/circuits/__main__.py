import argparse
import sys
from pathlib import Path

from . import CELLS, spice


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ifripple.circuits",
        description="Write the SPICE netlist of each cell to OUTDIR/CELL.spice.",
    )
    parser.add_argument("outdir", metavar="OUTDIR", type=Path)
    parser.add_argument("cells", metavar="CELL", nargs="*", help="default: every cell")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {' '.join(unknown)}; known: {' '.join(CELLS)}")

    arguments.outdir.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells or CELLS:
        path = arguments.outdir / f"{name}.spice"
        with open(path, "w", encoding="ascii", newline="\n") as file:
            file.write(spice(CELLS[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
