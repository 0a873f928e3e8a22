import json

import pytest

from tools import gate_rf, views
from tools.views import ViewError, config_copy, conversion_figures, model_figures, sparam_figures, worst

CONVERSION_LOG = """gain_db = 13.0
if_flatness_db = -0.3
gain_6072_db = 12.4
gain_db = 12.4
if_flatness_db = 0.5
gain_db = 11.9
if_flatness_db = -0.1
"""
MODEL_LOG = "gain_min_db = 11.2\ngain_error_db = -0.167\niip3_dbm = 0.464\nnf_dsb_db = 11.684\n"


def deck(frequencies):
    return f"if $?rf_list = 0\nset rf_list = ( {' '.join(frequencies)} )\nend\n"


def test_config_copy_changes_the_extracted_key_alone():
    text = '[[cell]]\nname = "khamix_core"\nextracted = "build/old.spice"\n\n[spice]\noptions = "x"\n'
    copy = config_copy(text, "build/views/new.spice")
    assert copy == text.replace("build/old.spice", "build/views/new.spice")
    broken_texts = (text.replace("extracted", "netlist"), text.replace("[spice]", 'extracted = "again.spice"\n[spice]'),
                    text.replace("khamix_core", "khamix_bias"))
    for broken in broken_texts:
        with pytest.raises(ViewError):
            config_copy(broken, "build/views/new.spice")


@pytest.mark.parametrize("first", ["core", "bias"])
def test_config_copy_leaves_the_other_cells_extracted_keys(first):
    core = '[[cell]]\nname = "khamix_core"\nextracted = "build/core.spice"\n\n'
    bias = '[[cell]]\nname = "khamix_bias"\nextracted = "build/bias.spice"\n\n'
    text = (core + bias if first == "core" else bias + core) + '[spice]\noptions = "x"\n'
    copy = config_copy(text, "build/views/new.spice")
    assert copy == text.replace("build/core.spice", "build/views/new.spice")


@pytest.mark.parametrize("values", [[-0.3, 0.5, -0.1], [0.5, -0.1, -0.3]])
def test_worst_in_either_order(values):
    assert worst(values, "farthest") == 0.5
    assert worst([-v for v in values], "farthest") == -0.5
    assert worst(values, "lowest") == -0.3
    assert worst(values, "highest") == 0.5


def test_conversion_pairs_gains_with_the_deck_list():
    figures = conversion_figures(CONVERSION_LOG, deck(["3432e6", "6072e6", "7656e6"]))
    assert figures == {"gain_db": 11.9, "if_flatness_db": 0.5, "gain_7656_db": 11.9}
    turned = conversion_figures(CONVERSION_LOG, deck(["7656e6", "6072e6", "3432e6"]))
    assert turned["gain_7656_db"] == 13.0 and turned["gain_db"] == 11.9


@pytest.mark.parametrize("log, frequencies", [
    (CONVERSION_LOG, ["3432e6", "6072e6"]),
    (CONVERSION_LOG, ["3432e6", "6072e6", "7128e6"]),
    (CONVERSION_LOG.replace("gain_db = 11.9", "gain_db = failed"), ["3432e6", "6072e6", "7656e6"]),
    (CONVERSION_LOG.replace("if_flatness_db = -0.1\n", ""), ["3432e6", "6072e6", "7656e6"]),
])
def test_a_broken_conversion_log_fails(log, frequencies):
    with pytest.raises(ViewError):
        conversion_figures(log, deck(frequencies))
    with pytest.raises(ViewError):
        conversion_figures(CONVERSION_LOG, "no list here")


def test_figures_by_name():
    assert sparam_figures("s11_db              =  -1.121914e+01 at=  8.000000e+09\n", "") == {"s11_db": -11.21914}
    assert model_figures(MODEL_LOG, "") == {"nf_dsb_db": 11.684, "iip3_dbm": 0.464, "gain_error_db": -0.167}
    for broken in (MODEL_LOG.replace("nf_dsb_db", "nf_db"), MODEL_LOG + "iip3_dbm = 1.0\n"):
        with pytest.raises(ViewError):
            model_figures(broken, "")
    with pytest.raises(ViewError):
        sparam_figures("s11_db = failed\n", "")


def test_gather_keeps_each_run_and_refuses_a_changed_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(views, "OUT", tmp_path)
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n")
    (tmp_path / "design").mkdir()
    record = {"netlist": str(netlist), "sha256": views.digest(netlist), "seconds": 3.0,
              "figures": {"s11_db": -11.2}}
    (tmp_path / "design" / "sparam.tt.json").write_text(json.dumps(record))
    (tmp_path / "design" / "sparam.ss_cold.json").write_text(json.dumps(dict(record, figures={"s11_db": -10.9})))
    rows = views.gather(["design", "fingers"], views.CORNERS)
    assert [(row["corner"], row["s11_db"]) for row in rows] == [("tt", -11.2), ("ss_cold", -10.9)]
    assert views.worst_rows(rows)[0]["s11_db"] == -10.9
    lines = views.write_table(rows, tmp_path / "views.csv")
    assert len(lines) == 4 and (tmp_path / "views.csv").read_text().count("\n") == 3
    netlist.write_text("* core, redrawn\n")
    with pytest.raises(ViewError):
        views.gather(["design"], views.CORNERS)
    with pytest.raises(ViewError):
        views.gather(["fingers"], views.CORNERS)


# GATE IMPEDANCE DECK

def test_gate_deck_log_is_read_whole():
    lines = [f"zg {form} {rf} {f:g} {10 * (index + 1)} -50" for index, (form, rf) in enumerate(gate_rf.FORMS)
             for f in gate_rf.FREQUENCIES]
    found = gate_rf.parse("\n".join(lines))
    assert found["joined", 1][8] == complex(30, -50) and found["fingers", 0][2].real == 20
    with pytest.raises(gate_rf.GateError):
        gate_rf.parse("\n".join(lines[:-1]))


def test_gate_deck_finds_the_fingers_of_a_device():
    joined = [["XM0", "a", "g", "s", "VSS", "sg13_lv_nmos", "w=4e-06", "l=0.13u", "ng=2"]]
    fingers = [["X0", "a", "g", "s", "VSS", "sg13_lv_nmos", "w=2u"], ["X1", "s", "g", "a", "VSS", "sg13_lv_nmos", "w=2u"],
               ["X2", "a", "h", "s", "VSS", "sg13_lv_nmos", "w=2u"]]
    device, parts = gate_rf.pick(joined, fingers, "g")
    assert device[0] == "XM0" and [p[0] for p in parts] == ["X0", "X1"]
    with pytest.raises(gate_rf.GateError):
        gate_rf.pick(joined, fingers[:1], "g")
    with pytest.raises(gate_rf.GateError):
        gate_rf.pick(joined, fingers, "nogate")
