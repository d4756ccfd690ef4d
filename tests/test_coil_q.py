"""The coil's Q: the cell reads the header's coil_q, onilck.tank.coil_q measures it (known answers
from ngspice runs of coils with given R, L and C), and the tuning bench prints it or fails."""

import importlib.util
import math
from pathlib import Path

import re
import subprocess

import pytest

from onilck import tank
from onilck.ngspice import ROOT, Run, SimulationFailed

W = 2 * math.pi * 2e9
L_HALF = 1.2e-9


def q_of(r_half: float, c_end: float = 0.0) -> float:
    """Im(Z)/Re(Z) of the differential impedance at 2 GHz of a coil with a series R and L a half, its
    centre tap at AC ground and c_end from each end to ground: each half is (R + jwL) || 1/(jwC),
    and Z is twice that, so Q is the half's."""
    y = 1 / (r_half + 1j * W * L_HALF) + 1j * W * c_end
    z = 1 / y
    return z.imag / z.real


def run_with(tmp_path: Path, header_lines: list[str], netlist: Path) -> Run:
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* test header", *header_lines]) + "\n")
    return Run("test", header, netlist, tmp_path / "run", 1.2, 27.0)


def coil_file(tmp_path: Path, r_half: float, c_end: float) -> Path:
    """A coil cell with a fixed R (ohm) and shunt C (F) an end, 1.2 nH a half."""
    cap = [f"C1 outp vss {c_end:.9g}", f"C2 outn vss {c_end:.9g}"] if c_end else []
    path = tmp_path / f"coil_{r_half:g}_{c_end:g}.sp"
    path.write_text("\n".join([".subckt coil outp outn ct vss", "L1 outp m1 1.2n", f"R1 m1 ct {r_half:.9g}",
                               "L2 outn m2 1.2n", f"R2 m2 ct {r_half:.9g}", *cap, ".ends coil"]) + "\n")
    return path


@pytest.mark.parametrize("r_half, c_end", [(W * L_HALF / 8, 0.0), (W * L_HALF / 16, 0.0), (1.5, 30e-15)])
def test_coil_q_known_answer(tmp_path, r_half, c_end):
    """An ideal coil gives w*L/R; with shunt C, the parallel network's Q. A factor of 2 in R, L or
    the differential impedance would miss by far more than the tolerance."""
    run = run_with(tmp_path, [".param vdd=1.2"], coil_file(tmp_path, r_half, c_end))
    assert tank.coil_q(run) == pytest.approx(q_of(r_half, c_end), rel=2e-4)


@pytest.mark.parametrize("q", [10, 11, 12])
def test_coil_cell_takes_its_q_from_the_header(tmp_path, q):
    """circuits/coil.sp: R = w*L/coil_q a half at 2 GHz, 30 fF an end."""
    run = run_with(tmp_path, [".param vdd=1.2", f".param coil_q={q}"], ROOT / "circuits" / "coil.sp")
    assert tank.coil_q(run) == pytest.approx(q_of(W * L_HALF / q, 30e-15), rel=2e-4)


def test_coil_cell_without_coil_q_takes_the_default_through_run(tmp_path):
    """A header that sets no coil_q: the project's deck writer (Run) adds coil_q = 11, the blocks
    page's default, and the coil reads Q 11 (10.937 with its 30 fF an end)."""
    run = run_with(tmp_path, [".param vdd=1.2"], ROOT / "circuits" / "coil.sp")
    assert tank.coil_q(run) == pytest.approx(10.937, abs=0.002)


def test_coil_cell_in_a_hand_written_deck_without_coil_q_fails(tmp_path):
    """A deck written without Run and with no coil_q does not run (ngspice: undefined parameter):
    the cell itself makes up no Q."""
    deck = tmp_path / "bare.sp"
    deck.write_text("* coil without coil_q\n"
                    f'.include "{ROOT / "circuits" / "coil.sp"}"\n'
                    "X1 p n ct 0 coil\nV1 ct 0 1.2\nI1 p n dc 0 ac 1\n"
                    ".ac lin 1 2e9 2e9\n.control\nrun\nprint v(p)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path)
    log = out.stdout + out.stderr
    assert re.search(r"undefined parameter", log, re.I), log[-2000:]


def test_corner_files_set_the_locked_corners_q():
    for corner, q in (("typical", 11), ("slow", 10), ("fast", 12)):
        text = (ROOT / "benches" / "corners" / f"{corner}.spice").read_text()
        assert [line for line in text.splitlines() if line.startswith(".param coil_q")] == [f".param coil_q={q}"]


@pytest.mark.parametrize("log", [
    "",                                                  # no output at all
    "coil_zr = 2.5\n",                                   # one measure missing
    "coil_zr = failed\ncoil_zi = 27.5\n",                # a failed measure
    "coil_zr = 2.5\nmeasure coil_zi failed\n",           # ngspice's other wording
    "coil_zr = nan\ncoil_zi = 27.5\n",                   # not a number
    "coil_zr = 2.5e\ncoil_zi = 2#7\n",                   # garbled numbers
    "coil_zr = -2.5\ncoil_zi = 27.5\n",                  # negative loss
    "coil_zr = 2.5\ncoil_zi = -27.5\n",                  # a capacitor
    "coil_zr = 0.0\ncoil_zi = 27.5\n",                   # no loss
    "coil_zr = 0.01\ncoil_zi = 27.5\n",                  # Q far outside a coil's
])
def test_coil_q_from_a_bad_log_fails(log):
    with pytest.raises(SimulationFailed):
        tank.coil_q_from_log(log)


def test_coil_q_from_log():
    assert tank.coil_q_from_log("coil_zr             =  2.5e+00\ncoil_zi = 2.75e1\n") == pytest.approx(11.0)


def _tuning_module():
    spec = importlib.util.spec_from_file_location("tuning_bench", ROOT / "benches" / "tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _fake_bench(monkeypatch, tmp_path, coil):
    bench = _tuning_module()
    monkeypatch.setattr(bench.Run, "from_env", classmethod(lambda cls, corner=None: Run(
        "typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)))
    monkeypatch.setattr(bench, "coil_q", coil)
    monkeypatch.setattr(bench, "sweep", lambda run, points, processes: {
        (k, d): 2.6 - 0.015 * k + 0.05 * d / 127 for k, d in points})
    return bench


def test_tuning_bench_prints_coil_q(monkeypatch, tmp_path, capsys):
    bench = _fake_bench(monkeypatch, tmp_path, lambda run: 10.9369)
    assert bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["f_lowest_ghz", "f_highest_ghz", "overlap_pct",
                                                          "span_steps", "coil_q"]
    assert lines[-1] == "coil_q = 10.9369"
    assert bench.main(["--coil-only"]) == 0
    assert capsys.readouterr().out.splitlines() == ["coil_q = 10.9369"]


def test_tuning_bench_fails_on_a_bad_coil_run(monkeypatch, tmp_path, capsys):
    """The coil's deck ends with garbled output: the bench exits 1 and prints no figure."""
    bench = _fake_bench(monkeypatch, tmp_path, tank.coil_q)
    monkeypatch.setattr(Run, "simulate", lambda self, name, body, **_: "coil_zr = 2.5\ncoil_zi = oops\n")
    for argv in ([], ["--coil-only"]):
        assert bench.main(argv) == 1
        out = capsys.readouterr()
        assert " = " not in out.out and "coil" in out.err
