"""Our cells next to the kit's at one slew and load, read from the Liberty of each."""

import argparse
import os
import re
import sys

from ifripple.char.liberty import LibertyError, blocks, read_text, tables

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}


class RangeError(LibertyError):
    pass


def library_of(cell, corner, folder):
    """The Liberty that holds the cell: the kit's for sky130_fd_sc_hd cells, else ours."""
    if cell.startswith("sky130_fd_sc_hd__"):
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise LibertyError(f"PDK_ROOT is unset: {cell} is read from the kit; set PDK_ROOT to the folder "
                               "that holds sky130A")
        path = os.path.join(root, KIT_LIBRARY.format(corner=CORNERS[corner]))
        if not os.path.isfile(path):
            raise LibertyError(f"{path}: no such file; set PDK_ROOT to the folder that holds sky130A")
        return path
    path = os.path.join(folder, f"ifripple__{CORNERS[corner]}.lib")
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such file; run `make lib`, or give --lib")
    return path


def read_cell(path, cell):
    """Area and arcs of one cell: a list of (related pin, output, kind, index_1, index_2, rows)."""
    found = list(blocks(read_text(path), rf'cell \(\s*"?({re.escape(cell)})"?\s*\) \{{'))
    if not found:
        raise LibertyError(f"{path}: no cell {cell}; name a cell that this Liberty holds")
    body = found[0][1]
    area = re.search(r"\barea :\s*([0-9.eE+-]+)\s*;", body)
    if not area:
        raise LibertyError(f"{path}: {cell}: no area")
    arcs = []
    for output, pin_body in blocks(body, r'\bpin \(\s*"([^"]+)"\s*\) \{'):
        for block in ("timing", "internal_power"):
            for _, group in blocks(pin_body, rf"\b{block} \(\s*\) \{{()"):
                related = re.search(r'related_pin : "([^"]+)";', group)
                if not related and block == "internal_power":
                    continue    # an input pin's own switching energy, not an arc's
                if not related:
                    raise LibertyError(f"{path}: {cell}/{output}: {block} without related_pin")
                where = f"{path}: {cell}/{output} from {related.group(1)}"
                for kind, (index_1, index_2, rows) in tables(group, where).items():
                    arcs.append((related.group(1), output, kind, index_1, index_2, rows))
    if not arcs:
        raise LibertyError(f"{path}: {cell}: no tables")
    return float(area.group(1)), arcs


def _bracket(index, value, where):
    if not index[0] <= value <= index[-1]:
        raise RangeError(f"{where}: {value:g} lies outside {index[0]:g} to {index[-1]:g}")
    for k in range(len(index) - 1):
        if value <= index[k + 1]:
            return k, (value - index[k]) / (index[k + 1] - index[k])
    return len(index) - 2, 1.0


def interpolate(index_1, index_2, rows, slew, load, where="table"):
    """Bilinear between the four entries around (slew, load); never beyond the table."""
    i, u = _bracket(index_1, slew, f"{where}: input slew")
    j, v = _bracket(index_2, load, f"{where}: load")
    low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * v
    high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * v
    return low + (high - low) * u


def figures(arcs, slew, load):
    """Worst delay and slew of each edge, and the largest energy of a cycle (rise plus fall of one
    arc), over all arcs into any output."""
    worst = {}
    energy = {}
    for related, output, kind, index_1, index_2, rows in arcs:
        value = interpolate(index_1, index_2, rows, slew, load, f"{related} to {output} {kind}")
        if kind.endswith("power"):
            key = (related, output)
            energy[key] = energy.get(key, 0.0) + value
        else:
            worst[kind] = max(worst.get(kind, value), value)
    if energy:
        worst["cycle_energy"] = max(energy.values())
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.char.compare")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--slew", type=float, default=0.15, help="ns, 20 to 80 %%")
    parser.add_argument("--load", type=float, default=0.012, help="pF")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("cells", nargs="+", help="ours, or the kit's by full name")
    args = parser.parse_args(argv)

    # the whole table first, so that a failure prints none of it
    rows = []
    try:
        for cell in args.cells:
            area, arcs = read_cell(library_of(cell, args.corner, args.lib), cell)
            worst = figures(arcs, args.slew, args.load)
            cells = [f"{worst[k] * 1e3:.1f}" if k in worst else "–"
                     for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "cycle_energy")]
            rows.append(f"| {cell} | {area:.2f} | " + " | ".join(cells) + " |")
    except RangeError as error:
        print(f"error: {error}; give a --slew and --load inside every table", file=sys.stderr)
        return 1
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.corner}, input slew {args.slew * 1e3:g} ps, load {args.load * 1e3:g} fF")
    print()
    print("| cell | area (µm²) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) "
          "| cycle energy (fJ) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
