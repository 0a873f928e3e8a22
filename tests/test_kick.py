import math

import pytest

from tests.test_benches import run_bench

# the early window peaks as the 50 ps kick ends, and the late window opens 10 ns after the kick
SPAN = 11e-9 - 1.05e-9


def rc_ratio(capacitance):
    """Tank capacitance on a side, plus the 1.4 pF of the next stage, into the 1 kohm half of its 2 kohm."""
    return math.exp(-SPAN / (1e3 * (capacitance + 1.4e-12)))


def test_known_rc(tmp_path):
    found = run_bench("bench_kick_rc.sp", tmp_path)
    assert found["decay_floating"] == pytest.approx([rc_ratio(4.6e-12)], rel=0.02)
    assert found["decay_grounded"] == pytest.approx([rc_ratio(4.6e-12)], rel=0.02)
    assert found["decay_ratio"] == pytest.approx([rc_ratio(4.6e-12)], rel=0.02)


@pytest.mark.parametrize("deck, floating, grounded", [("bench_kick_grounded_worse.sp", 4.6e-12, 8.6e-12),
                                                      ("bench_kick_floating_worse.sp", 8.6e-12, 4.6e-12)])
def test_worse_form_is_kept(tmp_path, deck, floating, grounded):
    found = run_bench(deck, tmp_path)
    assert found["decay_floating"] == pytest.approx([rc_ratio(floating)], rel=0.02)
    assert found["decay_grounded"] == pytest.approx([rc_ratio(grounded)], rel=0.02)
    assert found["decay_ratio"] == pytest.approx([rc_ratio(8.6e-12)], rel=0.02)


def test_growing_ring_fails(tmp_path):
    found = run_bench("bench_kick_growing.sp", tmp_path)
    # net conductance of -0.25 mS a side on 2 pF
    growth = math.exp(0.25e-3 / (2 * 2e-12) * 10e-9)
    assert found["decay_ratio"] == pytest.approx([growth], rel=0.05)
    assert found["decay_ratio"][0] > 0.5


def test_dead_port_prints_no_figure(tmp_path):
    found = run_bench("bench_kick_dead.sp", tmp_path)
    assert "decay_ratio" not in found
