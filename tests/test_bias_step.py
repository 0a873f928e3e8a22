import math

import pytest

from tests.test_benches import run_bench


def second_order_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


def test_overshoot_of_a_known_second_order_loop(tmp_path):
    damping = 18.97 / 2 * math.sqrt(100e-12 / 100e-9)
    found = run_bench("bench_bias_step.sp", tmp_path)
    assert found["vbn_step_mv"] == pytest.approx([10.0], rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx([second_order_overshoot(damping)], abs=0.5)
    assert found["final_drift_pct"][0] < 0.1


def test_overdamped_loop_reads_no_overshoot(tmp_path):
    found = run_bench("bench_bias_step_overdamped.sp", tmp_path)
    assert found["overshoot_pct"][0] == pytest.approx(0, abs=0.05)
    assert found["vbn_step_mv"] == pytest.approx([10.0], rel=1e-3)


def test_missing_vbn_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench("bench_bias_step_no_vbn.sp", tmp_path)
