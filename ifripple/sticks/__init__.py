"""Stick diagrams compiled to layout."""

from ifripple.sticks.compile import compile_stick
from ifripple.sticks.parse import StickError, read


def build(path, out_path):
    """Compile one stick file to GDS; returns the compiled layout."""
    from ifripple.sticks import gds

    layout = compile_stick(read(path))
    gds.write(layout, out_path)
    return layout
