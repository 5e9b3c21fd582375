# ============================================================================
# test_clkbuf_post.py   clk_buf duty, spacing and swing figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import clkbuf_post as post  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8
STEP = 1 * PS
EDGE = 40 * PS


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def clock(time, rise, high, low=0.0):
    """Trapezoid clock through VDD/2 rising at RISE + k ns, high for HIGH,
    swinging from LOW to VDD - LOW."""
    phase = np.mod(time - rise + EDGE / 2, post.PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - high) / EDGE, 0, 1)
    return low + (VDD - 2 * low) * (rising - falling)


def run(ck_high=500 * PS, ckb_rise=None, ckb_high=None, swing=0.216, ck_low=0.0):
    """A record with CK rising at 0.3 ns and CKB by default its exact complement."""
    time = np.arange(0.0, post.STOP + 10 * PS, STEP)
    ckb_rise = 0.3 * NS + ck_high if ckb_rise is None else ckb_rise
    ckb_high = post.PERIOD - ck_high if ckb_high is None else ckb_high
    sine = swing / 2 * np.sin(2 * np.pi * time / post.PERIOD)
    waves = {
        "ck":  clock(time, 0.3 * NS, ck_high, ck_low),
        "ckb": clock(time, ckb_rise, ckb_high),
        "inp": 1.64 + sine,
        "inn": 1.64 - sine,
    }
    return time, waves


def write_run(folder, time, waves):
    columns = []
    for name in post.VECTORS:
        columns += [time, waves[name]]
    np.savetxt(folder / "clkbuf_wave.txt", np.column_stack(columns))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_balanced_pair_reads_zero():
    values = post.figures(*run(), VDD)
    assert values["duty_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert values["duty_error_ckb_pct"] == pytest.approx(0.0, abs=0.05)
    assert values["spacing_error_ps"] == pytest.approx(0.0, abs=0.5)
    assert values["input_swing_mv"] == pytest.approx(216.0, abs=0.5)


def test_long_high_is_a_positive_duty_error_and_opposite_spacings():
    values = post.figures(*run(ck_high=520 * PS), VDD)
    assert values["duty_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["duty_error_ckb_pct"] == pytest.approx(-2.0, abs=0.05)
    assert values["spacing_rise_ps"] == pytest.approx(20.0, abs=0.5)
    assert values["spacing_fall_ps"] == pytest.approx(-20.0, abs=0.5)


def test_late_ckb_is_a_positive_spacing_on_both_pairs():
    values = post.figures(*run(ckb_rise=0.812 * NS, ckb_high=500 * PS), VDD)
    assert values["duty_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert values["spacing_rise_ps"] == pytest.approx(12.0, abs=0.5)
    assert values["spacing_fall_ps"] == pytest.approx(12.0, abs=0.5)
    assert values["spacing_error_ps"] == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("ckb_rise, ckb_high, expected", [
    (0.786 * NS, 520 * PS, -14.0),     # rising pair worse, falling +6
    (0.806 * NS, 480 * PS, -14.0),     # falling pair worse, rising +6
    (0.790 * NS, 506 * PS, -10.0),     # rising pair worse, falling -4
    (0.804 * NS, 510 * PS, 14.0),      # falling pair worse, rising +4
])
def test_spacing_takes_the_larger_pair_with_its_sign(ckb_rise, ckb_high, expected):
    values = post.figures(*run(ckb_rise=ckb_rise, ckb_high=ckb_high), VDD)
    assert values["spacing_error_ps"] == pytest.approx(expected, abs=0.5)


def test_swing_is_the_smaller_side():
    time, waves = run()
    waves["inn"] = 1.64 - 0.5 * (waves["inn"] - 1.64)
    assert post.figures(time, waves, VDD)["input_swing_mv"] == pytest.approx(108.0, abs=0.5)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_clock_short_of_the_rails_fails():
    with pytest.raises(ValueError):
        post.figures(*run(ck_low=0.4), VDD)


def test_stopped_clock_fails():
    time, waves = run()
    waves["ckb"] = np.full_like(time, VDD)
    with pytest.raises(ValueError):
        post.figures(time, waves, VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *run(ck_high=520 * PS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_error_pct"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["spacing_error_ps"]) == pytest.approx(20.0, abs=0.5)


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1


def test_main_fails_without_the_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 1


def test_main_fails_on_a_garbled_wave_file(tmp_path, monkeypatch):
    (tmp_path / "clkbuf_wave.txt").write_text("0 1 0 1\n1e-9 1 1e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 1


def test_main_fails_on_a_short_run(tmp_path, monkeypatch):
    time, waves = run()
    keep = time < post.STOP / 2
    write_run(tmp_path, time[keep], {name: wave[keep] for name, wave in waves.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 1
