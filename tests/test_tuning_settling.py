"""tools/tuning_settling.py: the waveform's reading (known answers), the figures by bank code, bad input."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tool():
    spec = importlib.util.spec_from_file_location("tuning_settling", ROOT / "tools" / "tuning_settling.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_rising_crossings_of_a_sampled_sine():
    """2 GHz sampled every 10 ps: rising crossings where the phase is a whole turn; the falling ones
    (the negated wave's rising ones) a quarter cycle later, not among them."""
    ts = tool()
    t = [k * 10e-12 for k in range(301)]
    phase = math.pi + 0.3
    v = [0.6 * math.sin(2 * math.pi * 2e9 * x + phase) for x in t]
    first = (2 * math.pi - phase) / (2 * math.pi * 2e9)                 # 0.2261 ns
    got = ts.rising_crossings(t, v)
    assert got == pytest.approx([first + k * 0.5e-9 for k in range(6)], abs=0.05e-12)
    falling = ts.rising_crossings(t, [-x for x in v])
    assert falling == pytest.approx([first + 0.25e-9 + k * 0.5e-9 for k in range(6)], abs=0.05e-12)
    with pytest.raises(ValueError):
        ts.rising_crossings(t, v[:-1])


def test_window_reads_whole_cycles_from_a_crossing():
    ts = tool()
    cross = [0.25e-9 + k * 0.5e-9 for k in range(10)]
    assert ts.window_ghz(cross, 3, 6) == pytest.approx(2.0)
    assert ts.window_ghz(cross, 5, 2) == pytest.approx(2.0)
    slow_start = [0.0, 1.0e-9] + [1.0e-9 + k * 0.5e-9 for k in range(1, 9)]   # the first period 1 ns
    assert ts.window_ghz(slow_start, 1, 2) == pytest.approx(2 / 1.5)
    assert ts.window_ghz(slow_start, 2, 2) == pytest.approx(2.0)
    for settle, cycles in ((8, 3), (0, 2), (3, 0)):
        with pytest.raises(ValueError):
            ts.window_ghz(cross, settle, cycles)


def test_summary_by_bank_code_and_drift():
    """Periods growing by 1 ps a cycle from 500 ps: the short window (codes 32 up) and the long one
    (codes below) read different cycles; drift_pct from cycles 5 to 8 and 17 to 20."""
    ts = tool()
    periods = [500e-12 + k * 1e-12 for k in range(24)]          # period k + 1 is 500 + k ps
    cross = [0.25e-9]
    for p in periods:
        cross.append(cross[-1] + p)
    short, long_ = ts.summary(cross, 40), ts.summary(cross, 10)
    assert short["f_bench_ghz"] == pytest.approx(2 / (504e-12 + 505e-12) / 1e9)     # cycles 5 and 6
    assert long_["f_bench_ghz"] == pytest.approx(6 / sum(periods[2:8]) / 1e9)       # cycles 3 to 8
    assert short["f_3_6_ghz"] == long_["f_bench_ghz"] and long_["f_5_2_ghz"] == short["f_bench_ghz"]
    assert short["f_late_ghz"] == pytest.approx((len(cross) - 9) / sum(periods[8:]) / 1e9)
    assert short["drift_pct"] == pytest.approx(100 * (517.5 / 505.5 - 1))
    assert short["periods_ps"] == pytest.approx([p * 1e12 for p in periods])
    with pytest.raises(ValueError):
        ts.summary(cross[:20], 40)                                 # too few cycles for drift_pct


def test_read_wrdata_and_bad_files(tmp_path):
    ts = tool()
    good = tmp_path / "w.txt"
    good.write_text(" 0.00000e+00 -1.0e-01\n 1.00000e-11  2.0e-01\n\n 2.00000e-11  3.0e-01\n")
    assert ts.read_wrdata(good) == ([0.0, 1e-11, 2e-11], [-0.1, 0.2, 0.3])
    bad = {"three.txt": "0 1 2\n1e-11 2 3\n", "text.txt": "0 a\n1e-11 2\n", "back.txt": "1e-11 0\n0 1\n",
           "one.txt": "0 1\n"}
    for name, text in bad.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            ts.read_wrdata(tmp_path / name)
    with pytest.raises(OSError):
        ts.read_wrdata(tmp_path / "missing.txt")


def test_bank_lists():
    ts = tool()
    assert ts.banks_of("63-0") == list(range(63, -1, -1))
    assert ts.banks_of("40,38,39") == [40, 39, 38]
    for bad in ("0-63", "64-60", "5,-1"):
        with pytest.raises(ValueError):
            ts.banks_of(bad)
