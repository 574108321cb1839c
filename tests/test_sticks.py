import os

import gdstk
import pytest

from ifripple import template
from ifripple.sticks import StickError, build, compile_stick, read
from ifripple.tech import rule

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "sticks")
CELLS = os.path.join(HERE, "..", "cells")


def case(name):
    return os.path.join(CASES, name + ".stick")


def compiled(name):
    return compile_stick(read(case(name)))


def stops(name, words):
    path = case(name)
    with pytest.raises(StickError) as caught:
        compile_stick(read(path))
    message = str(caught.value)
    assert message.startswith(f"{path}:{caught.value.line}:")
    assert caught.value.line > 0
    assert words in message
    return caught.value


# limits: at the limit compiles, just under stops

def test_device_width_at_limit():
    layout = compiled("narrow_at_limit")
    assert layout.transistors == 2


def test_device_width_just_under_limit():
    error = stops("narrow_under_limit", "difftap.2")
    assert error.line == 8


def test_gate_length_at_limit():
    assert compiled("length_at_limit").transistors == 2


def test_gate_length_just_under_limit():
    error = stops("length_under_limit", "poly.1a")
    assert error.line == 5


def test_gates_on_shared_diffusion_sit_at_poly_spacing():
    layout = compiled("series_pair")
    gates = sorted({(round(s.x0, 3), round(s.x1, 3)) for s in layout.shapes
                    if s.layer == "poly" and s.x1 - s.x0 < 0.16})
    assert len(gates) == 2
    assert gates[1][0] - gates[0][1] == pytest.approx(rule("poly.2"), abs=1e-6)


def test_one_site_too_few_stops():
    error = stops("too_few_sites", "need 4 sites")
    assert error.line == 3


# garbled input

def test_unknown_glyph():
    error = stops("unknown_glyph", "unknown glyph 'B$'")
    assert error.line == 9


def test_missing_file():
    path = case("no_such_cell")
    with pytest.raises(StickError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:0:")
    assert "cannot read" in str(caught.value)


@pytest.mark.parametrize("name, line, words", [
    ("garbled_columns", 7, "4 columns where the grid has 5"),
    ("garbled_keyword", 8, "unknown row kind 'wel'"),
    ("no_grid_end", 5, "grid without 'end'"),
    ("bad_width", 3, "needs a width"),
])
def test_garbled_line(name, line, words):
    error = stops(name, words)
    assert error.line == line


# compiled cells keep the template

def library_cells():
    return sorted(name[:-6] for name in os.listdir(CELLS) if name.endswith(".stick"))


@pytest.mark.parametrize("name", library_cells())
def test_cell_keeps_template(name, tmp_path):
    path = os.path.join(CELLS, name + ".stick")
    out = tmp_path / (name + ".gds")
    layout = build(path, str(out))
    sites = layout.width / template.SITE_WIDTH
    assert sites == pytest.approx(round(sites), abs=1e-9)
    for shape in layout.shapes:
        assert 0 <= shape.x0 and shape.x1 <= layout.width, shape
        if shape.layer == "diff" and shape.kind == "n":
            assert shape.y1 <= template.NDIFF_TOP + 1e-9
        if shape.layer == "diff" and shape.kind == "p":
            assert shape.y0 >= template.PDIFF_BOTTOM - 1e-9
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == [name]


def test_cdone_devices_and_pins():
    layout = compile_stick(read(os.path.join(CELLS, "ifr_cdone.stick")))
    assert layout.transistors == 6
    assert sorted(layout.ports) == ["CF", "CT", "D"]


@pytest.mark.parametrize("name, transistors, ports", [
    ("ifr_inv_1", 2, ["A", "Y"]), ("ifr_inv_4", 4, ["A", "Y"]), ("ifr_buf_1", 4, ["A", "Y"]),
    ("ifr_buf_4", 8, ["A", "Y"]), ("ifr_tie", 4, ["HI", "LO"]),
    ("ifr_logic", 14, ["AT", "BT", "FAND", "FOR", "FXOR", "L", "PC", "XT"]),
    ("ifr_outmux", 8, ["L", "S", "Y"]),
    ("ifr_pcbuf", 22, ["ADD", "PC", "PCA", "REQ"]), ("ifr_donesel", 32, ["DONE", "MD", "TREE"]),
])
def test_cell_devices_and_pins(name, transistors, ports):
    layout = compile_stick(read(os.path.join(CELLS, name + ".stick")))
    assert layout.transistors == transistors
    assert sorted(layout.ports) == ports


def test_logic_dynamic_node_is_labelled():
    layout = compile_stick(read(os.path.join(CELLS, "ifr_logic.stick")))
    assert [label.text for label in layout.labels].count("X_L") == 1
    assert "X_L" not in layout.ports


# keepers

def hvtp_and_gates(layout):
    islands = [s for s in layout.shapes if s.layer == "hvtp"]
    gates = [s for s in layout.shapes if s.layer == "gate" and s.kind == "p"]
    return islands, gates


def test_keeper_gate_sits_hvtp_spacing_from_pfet_gate():
    islands, gates = hvtp_and_gates(compiled("keeper"))
    keeper = [g for g in gates if g.keeper]
    plain = [g for g in gates if not g.keeper]
    assert len(keeper) == 1 and len(plain) == 1
    assert keeper[0].x1 - keeper[0].x0 == pytest.approx(0.5)
    assert keeper[0].x0 - plain[0].x1 == pytest.approx(rule("hvtp.3") + rule("hvtp.4"), abs=1e-6)
    assert len(islands) == 1
    assert islands[0].x0 - plain[0].x1 == pytest.approx(rule("hvtp.4"), abs=1e-6)


def test_plain_gate_between_keepers_splits_hvtp():
    islands, gates = hvtp_and_gates(compiled("two_keepers"))
    plain = [g for g in gates if not g.keeper]
    assert len(islands) == 2
    for island in islands:
        assert island.x1 - island.x0 >= rule("hvtp.1")
        for gate in plain:
            gap = max(island.x0 - gate.x1, gate.x0 - island.x1)
            assert gap >= rule("hvtp.4") - 1e-9


# channel routing

def test_crossed_gates_split_their_nets():
    stick = read(case("channel_crossed"))
    metal = [row for row in stick.rows if row.kind == "m"]
    runs = {}
    for number, row in enumerate(metal):
        for token in row.tokens:
            if token.contact:
                runs.setdefault(token.net, set()).add(number)
    assert len(runs["S"]) == 2 and len(runs["SN"]) == 2
    assert len(runs["A"]) == 1
    assert compile_stick(stick).transistors == 6


def test_channel_that_cannot_order_stops():
    error = stops("channel_stuck", "cannot order nets A, B")
    assert error.line == 6


def test_net_meeting_channel_once_stops():
    error = stops("channel_dangling", "net Q meets the channel in column 3 only")
    assert error.line == 6


# repeats and params

def test_repeat_writes_out_k_slices():
    stick = read(case("repeated"))
    assert stick.params == {"k": 3}
    assert compile_stick(stick).transistors == 4 + 4 * 3
    nets = {token.net for row in stick.rows for token in row.tokens if token.net}
    assert "Y" in nets and "D3" not in nets and "D2" in nets


def test_param_value_from_the_caller():
    stick = read(case("repeated"), values={"k": 1})
    assert compile_stick(stick).transistors == 8


def test_repeat_of_zero_stops():
    error = stops("repeat_zero", "param k must be 1 or more")
    assert error.line == 3


def test_repeat_of_unknown_param_stops():
    error = stops("repeat_unknown", "no param n")
    assert error.line == 11


def test_two_params_of_whole_words_repeat_apart():
    stick = read(case("two_chains"))
    assert stick.params == {"first_chain": 2, "second_chain": 1}
    assert compile_stick(stick).transistors == 4 * 3
    assert compile_stick(read(case("two_chains"), values={"second_chain": 3})).transistors == 4 * 5


def test_param_of_capitals_stops():
    error = stops("param_capital", "unknown line 'param Stages 1'")
    assert error.line == 3


def test_donesel_chains_follow_their_params():
    path = os.path.join(CELLS, "ifr_donesel.stick")
    assert compile_stick(read(path)).transistors == 32
    longer = read(path, values={"tree_rise": 2, "md_fall": 3})
    assert longer.params == {"tree_rise": 2, "tree_fall": 1, "md_rise": 1, "md_fall": 3}
    assert compile_stick(longer).transistors == 32 + 4 * 3


# slices of other widths

def test_slices_keep_their_own_widths():
    layout = compiled("slice_widths")
    widths = sorted(round(s.y1 - s.y0, 3) for s in layout.shapes if s.layer == "gate" and s.kind == "p")
    assert widths == [0.42, 0.84]

    # both stand on the row's lower edge; the row is as tall as its widest slice
    bottoms = {round(s.y0, 3) for s in layout.shapes if s.layer == "gate" and s.kind == "p"}
    assert len(bottoms) == 1
    stick = read(case("slice_widths"))
    assert [row.width for row in stick.rows if row.kind == "p"] == [0.84]


def test_slices_of_other_row_kinds_stop():
    error = stops("slice_kinds", "rows differ")
    assert error.line == 9


# two n rows

def test_lower_row_joins_up_and_feeds_through():
    stick = read(case("two_rows"))
    layout = compile_stick(stick)
    assert layout.transistors == 4
    # B's poly runs unbroken from the lower row's gate to the p row's
    spans = sorted((s.y0, s.y1) for s in layout.shapes if s.layer == "poly" and s.net == "B")
    reach = spans[0][1]
    for low, high in spans[1:]:
        assert low <= reach + 1e-9, f"B's poly breaks at {reach}"
        reach = max(reach, high)
    diffusion = sorted(s.y0 for s in layout.shapes if s.layer == "diff")
    assert spans[0][0] < diffusion[0] and reach > diffusion[-1]

    # m's li joins the two n rows
    m_li = sorted((s.y0, s.y1) for s in layout.shapes if s.layer == "li" and s.net == "m")
    assert all(a[1] >= b[0] - 1e-9 for a, b in zip(m_li, m_li[1:]))


def test_long_gate_meets_pad_no_wider_than_pad():
    layout = compiled("keeper")
    column = [s for s in layout.shapes if s.layer == "poly" and s.net == "K"]
    pad = min(s.x1 - s.x0 for s in column if s.row is not None)
    joins = [s for s in column if s.row is None]
    assert joins
    assert max(s.x1 - s.x0 for s in joins) <= 0.5 + 1e-9
    assert min(s.x1 - s.x0 for s in joins) <= pad + 1e-9


# nets written at one place

def test_misspelt_net_stops():
    error = stops("misspelt_net", "net nro in column 6 is written nowhere else")
    assert error.line == 6


def test_misspelt_dynamic_node_stops():
    error = stops("misspelt_dynamic", "net X_M in column 2 is written nowhere else")
    assert error.line == 9


def test_dynamic_node_at_two_places_compiles():
    stick = read(case("dynamic_twice"))
    places = [token for row in stick.rows for token in row.tokens if token.net == "X_N"]
    assert len(places) == 2
    assert compile_stick(stick).transistors == 2


def test_port_at_one_place_compiles():
    stick = read(case("series_pair"))
    assert [token.text for row in stick.rows for token in row.tokens if token.net == "Y"] == ["Y*"]
    assert compile_stick(stick).transistors == 2


# the command

def run_sticks(*paths, out):
    from ifripple.sticks.__main__ import main

    return main([*paths, "-o", str(out)])


def test_cell_named_otherwise_than_its_file_stops():
    error = stops("wrong_name", "cell inverter in a file named for wrong_name: rename the cell or the file")
    assert error.line == 2


def test_command_leaves_no_layout_of_a_misnamed_cell(tmp_path, capsys):
    out = tmp_path / "gds"
    assert run_sticks(case("wrong_name"), out=out) == 1
    assert not out.exists()
    assert "rename the cell or the file" in capsys.readouterr().err


def test_command_writes_nothing_when_one_stick_fails(tmp_path, capsys):
    out = tmp_path / "gds"
    assert run_sticks(case("inverter"), case("misspelt_net"), out=out) == 1
    assert not out.exists()
    err = capsys.readouterr().err
    assert f"{case('misspelt_net')}:6:" in err
    assert "no layout written" in err


def test_command_writes_every_layout_whole(tmp_path):
    out = tmp_path / "gds"
    assert run_sticks(case("inverter"), case("dynamic_twice"), out=out) == 0
    assert sorted(os.listdir(out)) == ["dynamic_twice.gds", "inverter.gds"]
    for name in ("inverter", "dynamic_twice"):
        library = gdstk.read_gds(str(out / (name + ".gds")))
        assert [cell.name for cell in library.top_level()] == [name]


def test_command_into_a_file_fails_with_a_message(tmp_path, capsys):
    out = tmp_path / "gds"
    out.write_text("not a folder")
    assert run_sticks(case("inverter"), out=out) == 1
    assert "give -o a writable folder" in capsys.readouterr().err
    assert out.read_text() == "not a folder"


def test_missing_stick_writes_nothing(tmp_path, capsys):
    out = tmp_path / "gds"
    assert run_sticks(case("no_such_cell"), out=out) == 1
    assert not out.exists()
    assert "cannot read" in capsys.readouterr().err


# taps among devices

def test_tap_slice_ties_the_wells_between_devices():
    layout = compiled("tap_slice")
    assert layout.transistors == 4
    taps = {s.kind: s for s in layout.shapes if s.layer == "tap"}
    assert sorted(taps) == ["ntap", "ptap"]
    islands = {s.kind: s for s in layout.shapes if s.layer == "island"}
    for kind, tap in taps.items():
        island = islands[kind]
        assert island.x0 <= tap.x0 - rule("nsd.5a") + 1e-9 and island.x1 >= tap.x1 + rule("nsd.5a") - 1e-9
        assert island.x1 - island.x0 >= rule("nsd.1") - 1e-9
        assert island.y1 >= tap.y1 + rule("nsd.5a") - 1e-9

    # the ntap's island meets the n rows' band; the ptap's keeps off the cell's edge by a full enclosure
    assert islands["ntap"].y0 == pytest.approx(template.NWELL_BOTTOM)
    assert islands["ptap"].y0 >= template.ISLAND_EDGE - 1e-9
    assert taps["ptap"].y0 - islands["ptap"].y0 >= rule("nsd.5a") - 1e-9

    # the bodies' nets are not routed, and the wells keep their labels
    stick = read(case("tap_slice"))
    assert not any(token.net in ("VPB", "VNB") for row in stick.rows if row.kind == "m" for token in row.tokens)
    assert {s.net for s in layout.shapes if s.layer == "li" and s.net in ("VPB", "VNB")} == {"VPB", "VNB"}


def test_tap_slice_with_a_gate_stops():
    error = stops("tap_slice_gate", "tap slice with a gate in column 5")
    assert error.line == 9


def test_tap_slice_keeps_the_slices_apart_in_either_order():
    layout = compiled("tap_slice")
    gates = sorted(s.x0 for s in layout.shapes if s.layer == "gate")
    tap = next(s for s in layout.shapes if s.layer == "tap" and s.kind == "ntap")
    left = [x for x in gates if x < tap.x0]
    right = [x for x in gates if x > tap.x1]
    assert len(left) == len(right) == 2


# pads of one net side by side

def pads(layout, net):
    return sorted((s for s in layout.shapes if s.layer == "met1" and s.net == net and s.column is not None
                   and s.row is not None), key=lambda s: s.x0)


def test_flat_pads_side_by_side_leave_no_notch():
    from ifripple.sticks.compile import _open
    layout = compiled("pad_gap")
    left, right = [pad for pad in pads(layout, "M") if pad.x1 - pad.x0 > rule("m1.1")][:2]
    box = (left.x1, max(left.y0, right.y0), right.x0, min(left.y1, right.y1))
    assert box[2] > box[0]
    assert not _open(box, [s for s in layout.shapes if s.layer == "met1" and s.net == "M"])


def pad(x0, x1, net="M", column=2):
    from ifripple.sticks.compile import Shape
    return Shape("met1", x0, 1.0, x1, 1.3, net=net, row=4, column=column)


@pytest.mark.parametrize("order", [1, -1])
def test_pad_gap_just_under_the_spacing_is_filled(order):
    from ifripple.sticks.compile import _pad_gaps
    space = rule("m1.2")
    shapes = [pad(0.0, 0.3, column=2), pad(0.3 + space - 0.005, 0.6 + space, column=3)][::order]
    fill = _pad_gaps(shapes)
    assert len(fill) == 1 and fill[0].x1 - fill[0].x0 == pytest.approx(space - 0.005)


def test_pad_gap_at_the_spacing_is_left():
    from ifripple.sticks.compile import _pad_gaps
    space = rule("m1.2")
    assert _pad_gaps([pad(0.0, 0.3, column=2), pad(0.3 + space, 0.6 + space, column=3)]) == []


def test_pad_gap_of_other_nets_or_far_columns_is_left():
    from ifripple.sticks.compile import _pad_gaps
    assert _pad_gaps([pad(0.0, 0.3, column=2), pad(0.37, 0.6, net="N", column=3)]) == []
    assert _pad_gaps([pad(0.0, 0.3, column=2), pad(0.37, 0.6, column=4)]) == []


def test_pad_gap_already_bridged_is_left():
    from ifripple.sticks.compile import Shape, _pad_gaps
    run = Shape("met1", 0.0, 1.0, 0.6, 1.3, net="M", row=4)
    assert _pad_gaps([pad(0.0, 0.3, column=2), pad(0.37, 0.6, column=3), run]) == []
