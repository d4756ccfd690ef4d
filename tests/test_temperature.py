"""tools/temperature_drift.py: the drift figures from three frequencies, and the corner header with its
temperature replaced; missing or garbled input fails."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import temperature_drift as td  # noqa: E402  (tools/temperature_drift.py)
from onilck.ngspice import SimulationFailed  # noqa: E402


def test_drift_known_answer_and_sign():
    # 2.01 GHz cold, 2.00 at 27 C, 1.98 hot: the fall over the range is 1.5 % of f(27 C), and the
    # larger excursion from 27 C is the hot one (1.0 %)
    got = td.drift({0.0: 2.01, 27.0: 2.00, 100.0: 1.98})
    assert got["drift_pct"] == pytest.approx(-1.5)
    assert got["drift_max_pct"] == pytest.approx(1.0)
    # a frequency that rises with temperature reads positive; the larger excursion is then the cold one
    got = td.drift({0.0: 1.97, 27.0: 2.00, 100.0: 2.01})
    assert got["drift_pct"] == pytest.approx(2.0)
    assert got["drift_max_pct"] == pytest.approx(1.5)


def test_drift_missing_or_bad():
    with pytest.raises(ValueError):
        td.drift({0.0: 2.0, 100.0: 1.99})
    with pytest.raises(ValueError):
        td.drift({0.0: 2.0, 27.0: 0.0, 100.0: 1.99})


def test_header_temperature_replaced(tmp_path):
    base = tmp_path / "corner.spice"
    base.write_text(".lib x mos_tt\n.temp 27\n.param vdd=1.2\n")
    out = td.header_at(base, 100.0, tmp_path / "out")
    text = out.read_text()
    assert ".temp 100\n" in text and ".temp 27" not in text and ".param vdd=1.2" in text
    base.write_text(".lib x mos_tt\n.param vdd=1.2\n")          # no .temp line
    with pytest.raises(SimulationFailed):
        td.header_at(base, 0.0, tmp_path / "out")
    base.write_text(".temp 27\n.temp 50\n")                      # two
    with pytest.raises(SimulationFailed):
        td.header_at(base, 0.0, tmp_path / "out")
