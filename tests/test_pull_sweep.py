"""tools/pull_sweep.py: the corner header at a supply and temperature, the points it runs, the
figures and the table it records, ngspice's message of a failed deck; missing or garbled input
fails. No simulation is run here."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import pull_sweep as ps  # noqa: E402  (tools/pull_sweep.py)
from onilck import model as m  # noqa: E402
from onilck.ngspice import SimulationFailed  # noqa: E402

BASE = """* a corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param coil_q=11
.option seed=1
"""


def test_header_at_replaces_supply_and_temperature_and_keeps_the_rest(tmp_path):
    base = tmp_path / "typical.spice"
    base.write_text(BASE)
    out = ps.header_at(base, 1.14, 60.0, tmp_path / "h")
    text = out.read_text()
    assert out.parent == tmp_path / "h"
    assert text.splitlines() == ["* a corner", ".lib cornerMOSlv.lib mos_tt", ".temp 60", ".param vdd=1.14",
                                 ".param coil_q=11", ".option seed=1"]
    assert ps.header_point(out) == (1.14, 60.0)
    # the base is untouched
    assert base.read_text() == BASE


def test_the_project_corner_headers_read_as_their_points():
    assert ps.header_point(ROOT / "benches" / "corners" / "typical.spice") == (1.2, 27.0)
    assert ps.header_point(ROOT / "benches" / "corners" / "slow.spice") == (1.14, 100.0)
    assert ps.header_point(ROOT / "benches" / "corners" / "fast.spice") == (1.26, 0.0)


@pytest.mark.parametrize("text", [BASE.replace(".temp 27\n", ""), BASE.replace(".param vdd=1.2\n", ""),
                                  BASE + ".temp 30\n", BASE + ".param vdd=1.3\n"])
def test_a_header_without_one_temperature_and_one_supply_fails(tmp_path, text):
    base = tmp_path / "bad.spice"
    base.write_text(text)
    with pytest.raises(SimulationFailed):
        ps.header_at(base, 1.2, 27.0, tmp_path / "h")
    with pytest.raises(SimulationFailed):
        ps.header_point(base)


@pytest.mark.parametrize("vdd, temp", [(0.0, 27.0), (12.0, 27.0), (1.2, 1000.0), (float("nan"), 27.0)])
def test_a_point_outside_any_range_fails(tmp_path, vdd, temp):
    base = tmp_path / "typical.spice"
    base.write_text(BASE)
    with pytest.raises(SimulationFailed):
        ps.header_at(base, vdd, temp, tmp_path / "h")


def test_points_and_names():
    assert ps.parse_point("1.23:45") == (1.23, 45.0)
    assert ps.parse_point("1.2:-10") == (1.2, -10.0)
    for bad in ("1.2", "1.2:27:3", "a:b", ""):
        with pytest.raises(Exception):
            ps.parse_point(bad)
    assert ps.tag(1.14, 0.0) == "v1p140_t0"
    assert ps.tag(1.26, 100.0) == "v1p260_t100"
    assert ps.tag(1.2, -12.5) == "v1p200_tm12p5"
    assert len({ps.tag(v, t) for v in ps.VDDS for t in ps.TEMPS}) == 12


def test_figures_of_a_scan():
    # a folded switch curve of slope 0.35 at its zero, its zero 478 ps after the crossing
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 200, endpoint=False)
    curve = m.PullCurve(e, 0.35 * m.T0 / (4 * np.pi) * np.sin(4 * np.pi * e / m.T0), folded=False)
    scans = [{"arrivals": np.array([1e-12]), "shifts": np.array([0.0])},
             {"arrivals": np.array([470e-12, 480e-12]), "shifts": np.array([-3e-12, 1e-12])}]
    f = ps.figures({"curve": curve, "period": 500e-12, "a0": 478e-12, "scans": scans})
    assert f["beta_at_zero"] == pytest.approx(0.35, rel=1e-3)
    lo, hi = f["pull_range_ps"]
    assert lo == pytest.approx(-0.35 * 500 / (4 * np.pi), rel=1e-2) and hi == pytest.approx(-lo, rel=1e-2)
    assert f["a0_ps"] == pytest.approx(478.0) and f["period_ps"] == pytest.approx(500.0)
    assert f["extra_runs"] == 0
    assert f["dense_arrivals_ps"] == pytest.approx([470.0, 480.0])
    assert f["dense_shifts_ps"] == pytest.approx([-3.0, 1.0])


def test_the_table_shows_a_failure_with_ngspice_s_message():
    rows = [{"vdd": 1.2, "temp": 27.0, "bank": 34, "dac": 94, "ran_through": True, "beta_at_zero": 0.3391,
             "pull_range_ps": [-25.21, 9.33], "a0_ps": 479.69, "period_ps": 499.93, "extra_runs": 0},
            {"vdd": 1.26, "temp": 60.0, "bank": 38, "dac": 100, "ran_through": False, "failed_at": "pull_dense",
             "error": "ngspice failed on x.sp: ['Timestep too small']",
             "ngspice": 'Timestep too small; time = 6.02416e-08, timestep = 6.25e-24: trouble with node '
                        '"vdiv_rst#branch"'},
            {"vdd": 1.14, "temp": 0.0, "ran_through": False, "failed_at": "caps", "error": "no corner"}]
    lines = ps.table(rows).splitlines()
    assert len(lines) == 5
    assert lines[2] == "| 1.2 | 27 | 34, 94 | yes | 0.339 | -25.2 to +9.3 | 479.69 | 499.93 | 0 |"
    assert "no: pull_dense: Timestep too small; time = 6.02416e-08" in lines[3] and "vdiv_rst#branch" in lines[3]
    assert lines[4].startswith("| 1.14 | 0 | - | no: caps: no corner |")


def test_ngspice_message_is_read_from_the_failed_deck_s_log(tmp_path):
    deck = tmp_path / "pull.sp"
    deck.write_text("* deck\n")
    (tmp_path / "pull.log").write_text(
        "placed 5 at 4.5E-08\n Reference value :  6.02266e-08doAnalyses: TRAN:  Timestep too small; "
        'time = 6.02416e-08, timestep = 6.25e-24: trouble with node "vdiv_rst#branch"\n\nsimulation aborted\n')
    got = ps.ngspice_message(f"ngspice failed on {deck}: ['Timestep too small']")
    assert got == 'Timestep too small; time = 6.02416e-08, timestep = 6.25e-24: trouble with node "vdiv_rst#branch"'
    assert ps.ngspice_message("a reduction failed") is None
    assert ps.ngspice_message(f"ngspice failed on {tmp_path / 'none.sp'}: []") is None


def test_the_points_of_a_sweep():
    grid = ps.sweep_points(None, None, [], False)
    assert len(grid) == 12 and grid[0] == (1.14, 0.0) and grid[-1] == (1.26, 100.0)
    assert ps.sweep_points(None, None, [(1.17, 45.0)], False) == grid + [(1.17, 45.0)]
    assert ps.sweep_points([1.2], [27, 60], [], False) == [(1.2, 27.0), (1.2, 60.0)]
    assert ps.sweep_points(None, None, [], True) == []
    assert ps.sweep_points(None, None, [(1.17, 45.0)], True) == [(1.17, 45.0)]
    assert ps.sweep_points([1.2], None, [], True) == [(1.2, t) for t in ps.TEMPS]
    assert ps.sweep_points([], None, [], False) == []
    with pytest.raises(SimulationFailed):
        ps.sweep_points([1.2], [27], [(1.2, 27.0)], False)
