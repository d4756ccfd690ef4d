"""Tests of the tuning bench's per-code table (onilck.tank.write_points, read_points) and of the
tuning plot's readers and arithmetic (docs/plot_tuning.py)."""

import importlib.util
import json
import math
from pathlib import Path

import pytest

from onilck import model, tank

ROOT = Path(__file__).resolve().parent.parent


def plot_tuning():
    spec = importlib.util.spec_from_file_location("plot_tuning", ROOT / "docs" / "plot_tuning.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def ladder(top=2.4, step=0.01, span=0.03):
    return {**{(k, 127): top - k * step for k in range(64)},
            **{(k, 0): top - k * step - span for k in range(64)}}


def test_points_round_trip(tmp_path):
    freqs = ladder()
    path = tmp_path / "sub" / tank.POINTS_FILE
    tank.write_points(freqs, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "bank,dac,f_ghz"
    assert lines[1] == "0,0,2.37"          # bank then DAC rising
    assert lines[2] == "0,127,2.4"
    assert len(lines) == 129
    back = tank.read_points(path)
    assert back == pytest.approx(freqs, rel=1e-9)
    # the figures from the table are the bench's figures
    assert tank.tuning_figures(back) == pytest.approx(tank.tuning_figures(freqs))


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -2.0, float("inf")])
def test_write_refuses_a_bad_frequency(tmp_path, bad):
    freqs = ladder()
    freqs[(3, 0)] = bad
    with pytest.raises(ValueError):
        tank.write_points(freqs, tmp_path / "t.csv")


@pytest.mark.parametrize("text", [
    "",                                           # empty
    "bank,dac,f\n0,0,2.0\n",                      # another header
    "bank,dac,f_ghz\n0,0\n",                      # short line
    "bank,dac,f_ghz\n0,0,abc\n",                  # not a number
    "bank,dac,f_ghz\n0,0,2.0\n0,0,2.1\n",         # repeated point
    "bank,dac,f_ghz\n64,0,2.0\n",                 # bank out of range
    "bank,dac,f_ghz\n0,0,nan\n",                  # not finite
    "bank,dac,f_ghz\n",                           # no points
])
def test_read_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        tank.read_points(path)


def test_read_refuses_a_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        tank.read_points(tmp_path / "none.csv")


def law():
    """1 nH and 6.3 pF at bank 0, DAC 0: f = 1/(2 pi sqrt(L C)); each bit adds 10 fF * 2^k, the
    varactor 100 fF at code 0 down to 0 at 127."""
    return model.CapLaw(l_h=1e-9, c_fixed_f=6.2e-12, c_bits_f=tuple(10e-15 * 2 ** k for k in range(6)),
                        dac_codes=(0, 127), c_var_f=(100e-15, 0.0))


def test_law_curves_known_answer():
    pt = plot_tuning()
    curves = pt.law_curves(law())
    assert curves.shape == (64, 128)
    f = lambda c: 1 / (2 * math.pi * math.sqrt(1e-9 * c)) / 1e9
    assert curves[0, 0] == pytest.approx(f(6.3e-12), rel=1e-12)
    assert curves[0, 127] == pytest.approx(f(6.2e-12), rel=1e-12)
    assert curves[63, 0] == pytest.approx(f(6.3e-12 + 630e-15), rel=1e-12)
    assert curves[5, 64] == pytest.approx(f(6.2e-12 + 50e-15 + 100e-15 * 63 / 127), rel=1e-12)
    # a higher bank code and a lower DAC code both lower f
    assert curves[10, 50] < curves[9, 50] and curves[10, 50] < curves[10, 51]


def test_law_error_finds_the_worst_in_either_order():
    pt = plot_tuning()
    curves = pt.law_curves(law())
    exact = {(b, d): float(curves[b, d]) for b in range(64) for d in (0, 127)}
    for where in ((2, 0), (60, 127)):
        pts = dict(exact)
        pts[where] *= 1.02
        other = (40, 0) if where != (40, 0) else (1, 0)
        pts[other] *= 0.99
        worst, at = pt.law_error(curves, pts)
        assert at == where
        assert worst == pytest.approx(1 - 1 / 1.02, rel=1e-9)


def write_model(folder: Path, corner="typical", params=None):
    folder.mkdir(parents=True, exist_ok=True)
    if params is None:
        params = {"law": law().to_dict(), "corner": corner}
    (folder / "model_params.json").write_text(json.dumps({"params": params, "record": {}}))


def test_readers_find_the_files_and_fail_without_them(tmp_path):
    pt = plot_tuning()
    tank.write_points(ladder(), tmp_path / "tun" / "tuning" / tank.POINTS_FILE)
    assert len(pt.read_tuning(tmp_path / "tun")) == 128
    with pytest.raises(FileNotFoundError):
        pt.read_tuning(tmp_path / "nothing")
    partial = ladder()
    del partial[(17, 127)]
    tank.write_points(partial, tmp_path / "part" / tank.POINTS_FILE)
    with pytest.raises(ValueError):
        pt.read_tuning(tmp_path / "part")
    write_model(tmp_path / "mod")
    got, corner = pt.read_law(tmp_path / "mod")
    assert corner == "typical" and got.f_hz(0, 0) == pytest.approx(law().f_hz(0, 0))
    with pytest.raises(FileNotFoundError):
        pt.read_law(tmp_path / "nothing")
    write_model(tmp_path / "bad", params={"corner": "typical"})
    with pytest.raises(ValueError):
        pt.read_law(tmp_path / "bad")
    (tmp_path / "bad" / "model_params.json").write_text("{not json")
    with pytest.raises(ValueError):
        pt.read_law(tmp_path / "bad")


def test_the_plot_runs_and_refuses_a_wrong_corner(tmp_path):
    pt = plot_tuning()
    tank.write_points(ladder(), tmp_path / "tun" / tank.POINTS_FILE)
    write_model(tmp_path / "mod", corner="typical")
    out = tmp_path / "t.png"
    assert pt.main(["--corner", "typical", str(tmp_path / "tun"), str(tmp_path / "mod"),
                    "--run", "test", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    assert pt.main(["--corner", "slow", str(tmp_path / "tun"), str(tmp_path / "mod"),
                    "--run", "test", "--out", str(tmp_path / "u.png")]) == 1
    assert pt.main(["--corner", "typical", str(tmp_path / "none"), str(tmp_path / "mod"),
                    "--run", "test", "--out", str(tmp_path / "v.png")]) == 1
