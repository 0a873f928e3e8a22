import numpy as np
import pytest

from tools import twotone
from tools.measure import MeasureError


def tones_file(folder, **values):
    text = "".join(f"{name} {value}\n" for name, value in values.items())
    (folder / "tones.txt").write_text(text)
    return folder / "tones.txt"


def test_known_intercept():
    assert twotone.intercept(-30, 1.0, 0.01) == pytest.approx(-10, abs=1e-9)
    assert twotone.intercept(-30, 1.0, 0.02) == pytest.approx(-10 - 3.0103, abs=1e-3)


def test_cubic_amplifier_against_its_closed_form():
    # y = x - x^3 / 3 with two equal tones of amplitude 0.01 V; IIP3 amplitude is sqrt(4/3 * 3) = 2 V.
    rate, count = 1024, 1024
    time = np.arange(count) / rate
    amplitude = 0.01
    wave = amplitude * (np.cos(2 * np.pi * 40 * time) + np.cos(2 * np.pi * 44 * time))
    out = wave - wave**3 / 3
    spectrum = 2 * np.abs(np.fft.rfft(out)) / count
    tone_dbm = 10 * np.log10(amplitude**2 / 2 / 50 / 1e-3)
    iip3 = twotone.intercept(tone_dbm, spectrum[40], spectrum[36])
    assert iip3 == pytest.approx(10 * np.log10(2.0**2 / 2 / 50 / 1e-3), abs=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worst_side_in_both_orders(worse):
    tones = {"tone_dbm": -30, "fund_low": 1.0, "fund_high": 1.0, "im3_low": 0.01, "im3_high": 0.01}
    tones[f"im3_{worse}"] = 0.1
    result, low, high = twotone.worst_intercept(tones)
    assert result == pytest.approx(-20)
    assert (low < high) == (worse == "low")


def test_main_prints_the_worst(tmp_path, monkeypatch, capsys):
    tones_file(tmp_path, tone_dbm=-30, im3_low=0.001, fund_low=0.2, fund_high=0.2, im3_high=0.004)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    twotone.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["iip3_dbm"]) == pytest.approx(-30 + 10 * np.log10(50), abs=1e-3)


@pytest.mark.parametrize("text", ["", "tone_dbm -30\nim3_low 0.01\nfund_low 1\nfund_high 1\n",
                                  "tone_dbm -30\nim3_low x\nfund_low 1\nfund_high 1\nim3_high 0.01\n",
                                  "tone_dbm -30\nim3_low 0.01\nfund_low 1\nfund_high 1\nim3_high 0.01\nextra 3\n",
                                  "tone_dbm -30\nim3_low 0\nfund_low 1\nfund_high 1\nim3_high 0.01\n",
                                  "tone_dbm -30\nim3_low nan\nfund_low 1\nfund_high 1\nim3_high 0.01\n"])
def test_bad_tone_files_fail(tmp_path, monkeypatch, text):
    (tmp_path / "tones.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        twotone.main()


def test_missing_tone_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        twotone.main()
