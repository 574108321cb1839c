import os

import gdstk
import pytest

from ifripple.sticks import build
from ifripple.tech import LAYERS
from ifripple.views import lef

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "sticks")


def test_l_shape_splits_into_rectangles():
    polygon = gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 3), (0, 3)])
    rectangles = lef.rectangles(polygon)
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rectangles)
    assert area == pytest.approx(polygon.area())
    assert rectangles == [(0, 0, 2, 1), (0, 1, 1, 3)]


def test_slanted_edge_fails():
    with pytest.raises(lef.LefError):
        lef.rectangles(gdstk.Polygon([(0, 0), (1, 0), (0.5, 1)]))


def test_inverter_abstract(tmp_path):
    stick = os.path.join(CASES, "inverter.stick")
    gds = tmp_path / "inverter.gds"
    build(stick, str(gds))
    text = lef.cell_lef(str(gds), stick)
    assert "SIZE 1.380 BY 5.100 ;" in text
    order = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    assert order == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "DIRECTION INPUT" in text.split("PIN A")[1].split("END A")[0]
    assert "DIRECTION OUTPUT" in text.split("PIN Y")[1].split("END Y")[0]


def test_label_on_no_metal_fails(tmp_path):
    stick = os.path.join(CASES, "inverter.stick")
    gds = tmp_path / "inverter.gds"
    build(stick, str(gds))
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    number, datatype = LAYERS["li1.label"]
    cell.add(gdstk.Label("A", (0.05, 2.7), layer=number, texttype=datatype))
    library.write_gds(str(gds))
    with pytest.raises(lef.LefError, match="lies on no li1"):
        lef.cell_lef(str(gds), stick)


def test_missing_port_label_fails(tmp_path):
    stick = os.path.join(CASES, "inverter.stick")
    gds = tmp_path / "inverter.gds"
    build(stick, str(gds))
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    for label in list(cell.labels):
        if label.text == "Y":
            cell.remove(label)
    library.write_gds(str(gds))
    with pytest.raises(lef.LefError, match="port Y has no label"):
        lef.cell_lef(str(gds), stick)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.cell_lef(str(tmp_path / "none.gds"), os.path.join(CASES, "inverter.stick"))
