import argparse
import os
import sys

from ifripple.sticks import StickError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.sticks")
    parser.add_argument("sticks", nargs="+", help="stick files, cells/CELL.stick")
    parser.add_argument("-o", "--out", required=True, help="folder for CELL.gds")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for path in args.sticks:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            layout = build(path, os.path.join(args.out, name + ".gds"))
        except StickError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        if layout.name != name:
            print(f"error: {path}: cell {layout.name} in a file named for {name}", file=sys.stderr)
            return 1
        print(f"{layout.name}: {layout.width:.2f} x 5.10 um, {layout.transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
