"""benches/bank_dnl.py: dnl_lsb from the 64 printed capacitances, on logs with known answers; a
doubled step shows, the worst of two unequal errors is found in either order, and a missing or
garbled log fails with no figure."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bank_dnl  # noqa: E402  (benches/bank_dnl.py)


def _log(caps, extra=""):
    lines = ["Circuit: bank_dnl", "Doing analysis at TEMP = 27.000000"]
    lines += [f"code {k} cdiff_ff {c:.6f}" for k, c in enumerate(caps)]
    return "\n".join(lines) + "\n" + extra


def _ideal(c0=700.0, step=37.0):
    return [c0 + step * k for k in range(64)]


def _run(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bank_dnl.py"), str(path)],
                          capture_output=True, text=True)


def test_ideal_bank_is_zero(tmp_path):
    done = _run(tmp_path, _log(_ideal()))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["step_ff"]) == pytest.approx(37.0, abs=1e-3)


def test_doubled_step_shows():
    # the step from code 31 to 32 twice the others: s = 64 * 37 / 63, error (74 - s) / s
    caps = _ideal()
    caps = caps[:32] + [c + 37.0 for c in caps[32:]]
    value, step, code = bank_dnl.dnl(caps)
    s = 64 * 37.0 / 63
    assert step == pytest.approx(s)
    assert value == pytest.approx((74.0 - s) / s)
    assert code == 31
    assert value > 0.9


def test_worst_of_two_in_either_order():
    # a short step (-0.3 of 37 fF) and a long one (+0.6): the larger error wins wherever it stands
    for low, high in ((10, 40), (40, 10)):
        steps = [37.0] * 63
        steps[low] -= 0.3 * 37.0
        steps[high] += 0.6 * 37.0
        caps = [700.0]
        for d in steps:
            caps.append(caps[-1] + d)
        value, step, code = bank_dnl.dnl(caps)
        assert code == high
        assert value == pytest.approx(abs(steps[high] - step) / step)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bank_dnl.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout


def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in _log(_ideal()).splitlines() if not line.startswith("code 17 "))
    done = _run(tmp_path, text)
    assert done.returncode != 0 and "dnl_lsb" not in done.stdout


def test_garbled_and_repeated_lines_fail(tmp_path):
    for text in (_log(_ideal()).replace("code 5 cdiff_ff", "code 5 cdiff"),
                 _log(_ideal()).replace("code 9 cdiff_ff 1033.000000", "code 9 cdiff_ff nan"),
                 _log(_ideal(), "code 3 cdiff_ff 811.0\n")):
        done = _run(tmp_path, text)
        assert done.returncode != 0 and "dnl_lsb" not in done.stdout


def test_span_not_positive_fails():
    with pytest.raises(ValueError):
        bank_dnl.dnl(list(reversed(_ideal())))
