import argparse
import os
import sys

from ifripple.sticks import StickError, compile_stick, gds, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.sticks")
    parser.add_argument("sticks", nargs="+", help="stick files, cells/CELL.stick")
    parser.add_argument("-o", "--out", required=True, help="folder for CELL.gds")
    args = parser.parse_args(argv)

    # every stick compiles before any layout is written
    layouts = []
    faults = 0
    for path in args.sticks:
        try:
            layouts.append(compile_stick(read(path)))
        except StickError as error:
            print(f"error: {error}", file=sys.stderr)
            faults += 1
    if faults:
        print(f"error: {faults} of {len(args.sticks)} sticks failed, no layout written; mend the lines above",
              file=sys.stderr)
        return 1

    # write
    try:
        os.makedirs(args.out, exist_ok=True)
        for layout in layouts:
            gds.write(layout, os.path.join(args.out, layout.name + ".gds"))
    except OSError as error:
        print(f"error: cannot write into {args.out}: {error.strerror or error}; give -o a writable folder",
              file=sys.stderr)
        return 1
    for layout in layouts:
        print(f"{layout.name}: {layout.width:.2f} x 5.10 um, {layout.transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
