import math

import gdstk
import pytest

from layout.gate_resistance import LayoutError, finger_table, read_itf, read_layout
from layout.merge_fingers import NetlistError
from layout.views import gate_resistors, rf_mode, small_wiring_dropped
from tests.test_benches import CASES

ITF = CASES / "gate_sheet.itf"
SHEET, PER_CUT = 10.0, 20.0     # as in gate_sheet.itf


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))


def drawing(path, ends=("low",), cuts=1, access=0.1, pmos=False, turned=False, stray=False):
    """Two fingers, 2 um by 0.13 um, strapped and contacted as asked, inside a block."""
    library = gdstk.Library()
    device = library.new_cell("device")
    rectangle(device, 1, 0, 0, 1.2, 2.0)
    for x in (0.3, 0.8):
        rectangle(device, 5, x, -0.18, x + 0.13, 2.18)
    if pmos:
        rectangle(device, 14, -0.18, -0.3, 1.38, 2.3)
    block = library.new_cell("block")
    block.add(gdstk.Reference(device, (0, 0)))
    for end in ends:
        sign, edge = (-1, 0.0) if end == "low" else (1, 2.0)
        depth = 0.56 + 0.28 * (cuts - 1)
        low, high = sorted((edge + sign * access, edge + sign * depth))
        rectangle(block, 5, 0.15, low, 2.5 if stray else 1.08, high)
        for row in range(cuts):
            near = edge + sign * (0.30 + 0.28 * row)
            y0, y1 = sorted((near, near + sign * 0.16))
            for x in ((2.2,) if stray else (0.285, 0.785)):
                rectangle(block, 6, x, y0, x + 0.16, y1)
    top = library.new_cell("top")
    top.add(gdstk.Reference(block, (10, 5), rotation=math.pi / 2 if turned else 0))
    library.write_gds(str(path))
    return path


def finger(ends=1, cuts=1, access=0.1):
    distributed = SHEET * 2.0 / 0.13 / (3 if ends == 1 else 12)
    feed = SHEET * access / 0.13 + PER_CUT / cuts
    return distributed + feed / ends


@pytest.mark.parametrize("turned", [False, True])
def test_one_end_one_cut(tmp_path, turned):
    rows, kit = read_layout(drawing(tmp_path / "a.gds", turned=turned), ITF)
    assert kit == (SHEET, PER_CUT)
    (row,) = rows
    assert (row["type"], row["fingers"]) == ("nmos", 2)
    assert row["width"] == pytest.approx(2.0) and row["length"] == pytest.approx(0.13)
    assert row["finger_ohm"] == pytest.approx(finger(), rel=1e-3)
    assert row["device_ohm"] == pytest.approx(finger() / 2, rel=1e-3)


def test_both_ends_and_two_cuts(tmp_path):
    both = read_layout(drawing(tmp_path / "b.gds", ends=("low", "high")), ITF)[0][0]
    assert both["finger_ohm"] == pytest.approx(finger(ends=2), rel=1e-3)
    double = read_layout(drawing(tmp_path / "c.gds", cuts=2), ITF)[0][0]
    assert double["finger_ohm"] == pytest.approx(finger(cuts=2), rel=1e-3)


def test_pmos_and_table(tmp_path):
    rows, _ = read_layout(drawing(tmp_path / "p.gds", pmos=True), ITF)
    assert finger_table(rows) == {("pmos", 2.0, 0.13): pytest.approx(finger(), rel=1e-3)}


def test_uncontacted_gate_is_left_out(tmp_path):
    rows, _ = read_layout(drawing(tmp_path / "n.gds", ends=()), ITF)
    assert rows[0]["finger_ohm"] is None and finger_table(rows) == {}


def test_a_gate_fed_along_its_strap_fails(tmp_path):
    with pytest.raises(LayoutError):
        read_layout(drawing(tmp_path / "s.gds", stray=True), ITF)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        read_layout(tmp_path / "none.gds", ITF)
    with pytest.raises(LayoutError):
        read_itf(CASES / "gate_sheet_no_contact.itf")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises((OSError, RuntimeError, LayoutError)):
        read_layout(garbled, ITF)


def test_conflicting_fingers_fail():
    rows = [{"type": "nmos", "width": 2.0, "length": 0.13, "finger_ohm": value} for value in (50.0, 100.0)]
    with pytest.raises(LayoutError):
        finger_table(rows)


# VIEW NETLISTS

def test_design_view_puts_the_layout_resistance_on_each_gate():
    lines = (CASES / "joined_gates.spice").read_text().splitlines()
    table = {("nmos", 2.0, 0.13): 60.0, ("pmos", 5.0, 0.2): 40.0}
    view = gate_resistors(lines, table)
    assert "RXM0_gate g XM0_gate 30" in view
    assert "RXM1_gate g XM1_gate 40" in view
    assert any(line.startswith("XM0 a XM0_gate s VSS sg13_lv_nmos w=4e-06") for line in view)
    assert "X4 a s cap_cmim w=10u l=10u" in view and view[-1] == ".ends block"
    with pytest.raises(NetlistError):
        gate_resistors(lines, {("nmos", 2.0, 0.13): 60.0})


def test_rf_view_marks_every_transistor_once():
    lines = (CASES / "joined_gates.spice").read_text().splitlines()
    view = rf_mode(lines)
    assert sum(line.endswith(" rfmode=1") for line in view) == 2
    with pytest.raises(NetlistError):
        rf_mode(view)


@pytest.mark.parametrize("broken", [
    [".subckt block a", "X4 a 0 cap_cmim w=10u l=10u", ".ends block"],
    [".subckt block a g s VSS", "XM0 a g s VSS sg13_lv_nmos w=4u l=0.13u ng=2"],
    [".subckt block a g s VSS", "XM0 a g s VSS sg13_lv_nmos w=4u l=0.13u ng", ".ends block"],
])
def test_a_garbled_netlist_fails(broken):
    with pytest.raises(NetlistError):
        rf_mode(broken)
    with pytest.raises((NetlistError, KeyError)):
        gate_resistors(broken, {("nmos", 2.0, 0.13): 60.0})


def test_trimmed_view_drops_only_the_small_wiring_capacitors():
    lines = [".subckt block a b VSS", "X1 a b cap_cmim w=1u l=1u", "Cw0 a VSS 2.5e-16", "Cw1 a b 9e-17",
             "Cw2 b VSS 1e-16", "Cw3 a b 3e-18", ".ends block"]
    kept = small_wiring_dropped(lines)
    assert kept == [".subckt block a b VSS", "X1 a b cap_cmim w=1u l=1u", "Cw0 a VSS 2.5e-16",
                    "Cw2 b VSS 1e-16", ".ends block"]


def test_trimmed_view_of_a_garbled_or_empty_netlist_fails():
    with pytest.raises(NetlistError):
        small_wiring_dropped([".subckt block a VSS", "Cw0 a VSS", ".ends block"])
    with pytest.raises(NetlistError):
        small_wiring_dropped([".subckt block a VSS", "Cw0 a VSS 1x", ".ends block"])
    with pytest.raises(NetlistError):
        small_wiring_dropped([".subckt block a VSS", "Cw0 a VSS 1e-18", ".ends block"])
