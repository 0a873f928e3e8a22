import pytest

from layout.merge_fingers import NetlistError, merge
from tests.test_benches import CASES


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return found


def test_fingers_join_with_their_areas_on_the_right_nets():
    merged = merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    found = devices(merged)
    assert len(found) == 2
    terminals, params = found["XM0"]
    assert terminals == ["a", "g", "s", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(2e-12)
    assert float(params["as"]) == pytest.approx(1e-12)
    assert float(params["pd"]) == pytest.approx(8e-6)
    assert float(params["ps"]) == pytest.approx(6e-6)
    narrow = found["XM1"][1]
    assert float(narrow["w"]) == pytest.approx(1e-6) and narrow["ng"] == "1"


def test_other_elements_pass_and_the_dummy_goes():
    merged = merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    assert "X4 a s cap_cmim w=10u l=10u" in merged
    assert "Cw0 a VSS 5e-15" in merged
    assert not any(line.startswith("X2 ") for line in merged)
    assert merged[-1] == ".ends block"


@pytest.mark.parametrize("broken", [
    "X0 a g s VSS sg13_lv_nmos pd=4u as=0.5p ps=3u w=2u l=0.13u",
    "X0 a g s VSS sg13_lv_nmos ad=1q pd=4u as=0.5p ps=3u w=2u l=0.13u",
    "X0 a g s VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=2u l=0.13u ng=2",
])
def test_a_garbled_device_fails(broken):
    with pytest.raises(NetlistError):
        merge([".subckt block a g s VSS", broken, ".ends block"])


def test_a_cut_netlist_fails():
    with pytest.raises(NetlistError):
        merge([".subckt block a g s VSS", "X0 a g s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u"])
