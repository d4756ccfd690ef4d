"""benches/kick_charge.py: charge_pc from the printed samples, on made-up logs with known answers and
on benches/kick_charge.sp itself run by ngspice around stand-ins for inj_pair whose charge is
computed here (a resistor fed the kick's pulse: vdd x 100 ps / R); a doubled current, a swapped sign
and current outside the window show, and a missing or garbled log fails with no figure."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kick_charge  # noqa: E402  (benches/kick_charge.py)

EDGE = 2.0e-9


def _log(samples, edge=EDGE, extra=""):
    lines = ["Circuit: kick_charge", f"tedge               =  {edge:e}", f"kick_edge_s {edge:G}"]
    lines += [f"sample {t:G} {i:G}" for t, i in samples]
    return "\n".join(lines) + "\n" + extra


def _pulse(height, start, width, step=1e-12, t0=0.9e-9, t1=3.6e-9, base=0.0):
    """A rectangular current of `height` A from start to start + width over a base, sampled every step."""
    n = int(round((t1 - t0) / step))
    out = []
    for k in range(n + 1):
        t = t0 + k * step
        out.append((t, base + (height if start <= t < start + width - step / 2 else 0.0)))
    return out


def _run(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "kick_charge.py"), str(path)],
                          capture_output=True, text=True)


def _figures(done):
    assert done.returncode == 0, done.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in done.stdout.splitlines())}


def test_rectangle_known_answer(tmp_path):
    # 10 mA for 100 ps inside the window: 1.0 pC (the trapezoid over 1 ps steps is exact to a step)
    figures = _figures(_run(tmp_path, _log(_pulse(10e-3, 2.1e-9, 100e-12))))
    assert figures["charge_pc"] == pytest.approx(1.0, abs=0.011)
    assert figures["peak_ma"] == pytest.approx(10.0)


def test_double_and_sign_show(tmp_path):
    one = _figures(_run(tmp_path, _log(_pulse(10e-3, 2.1e-9, 100e-12))))["charge_pc"]
    two = _figures(_run(tmp_path, _log(_pulse(20e-3, 2.1e-9, 100e-12))))["charge_pc"]
    minus = _figures(_run(tmp_path, _log(_pulse(-10e-3, 2.1e-9, 100e-12))))["charge_pc"]
    assert two == pytest.approx(2 * one, rel=1e-6)
    assert minus == pytest.approx(-one, rel=1e-6)


def test_window_is_one_before_and_one_and_a_half_after(tmp_path):
    # a constant 1 mA integrates to 2.5 pC over the window, whatever the printed span beyond it
    flat = [(0.8e-9 + k * 1e-12, 1e-3) for k in range(2900)]
    assert _figures(_run(tmp_path, _log(flat)))["charge_pc"] == pytest.approx(2.5, rel=1e-9)
    # a pulse 1.05 ns before the edge and one 1.55 ns after it are outside; one 0.95 ns before and
    # one 1.45 ns after are inside
    for start, inside in ((EDGE - 1.05e-9, False), (EDGE + 1.55e-9, False),
                          (EDGE - 0.99e-9, True), (EDGE + 1.44e-9, True)):
        q = _figures(_run(tmp_path, _log(_pulse(10e-3, start, 40e-12, t0=0.8e-9, t1=3.7e-9))))["charge_pc"]
        assert q == pytest.approx(0.4 if inside else 0.0, abs=0.011), (start, q)


def test_irregular_steps_and_interpolated_ends():
    # a current ramp I = a (t - t0) sampled at uneven times: the trapezoid is exact for a line
    a, t0 = 1e7, 0.5e-9
    times = [0.9e-9, 0.95e-9, 1.3e-9, 1.31e-9, 2.0e-9, 3.2e-9, 3.55e-9]
    q, peak = kick_charge.charge(EDGE, [(t, a * (t - t0)) for t in times])
    lo, hi = EDGE - 1e-9, EDGE + 1.5e-9
    assert q == pytest.approx(a * ((hi - t0) ** 2 - (lo - t0) ** 2) / 2, rel=1e-9)
    assert peak == pytest.approx(a * (hi - t0))


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kick_charge.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "charge_pc" not in done.stdout


def test_garbled_logs_fail(tmp_path):
    good = _log(_pulse(10e-3, 2.1e-9, 100e-12))
    lines = good.splitlines()
    cases = {
        "no edge": "\n".join(l for l in lines if not l.startswith("kick_edge_s")),
        "two edges": good + "kick_edge_s 2E-09\n",
        "garbled edge": good.replace("kick_edge_s 2E-09", "kick_edge_s 2E-0x"),
        "garbled sample": good.replace(lines[50], lines[50] + " 7"),
        "nan sample": good.replace(lines[60], "sample 9.5E-10 nan"),
        "times fall": good.replace(lines[70], "sample 9E-10 0"),
        "no samples": "\n".join(l for l in lines if not l.startswith("sample")),
        "short of the window": "\n".join(l for l in lines if not l.startswith("sample 3.5")
                                         and not l.startswith("sample 3.6")),
    }
    for name, text in cases.items():
        done = _run(tmp_path, text)
        assert done.returncode != 0 and "charge_pc" not in done.stdout, name


STAND_IN = """.subckt inj_pair outp outn kick vdd vss
* a resistor from outp (held at vdd) to a node nx: with nx at vdd - v(kick) its current out of outp
* is v(kick) / R, the kick's pulse through the resistor; with nx at vdd + v(kick), -v(kick) / R
{source}
R1 outp nx {r}
.ends inj_pair
"""
OUT_OF_OUTP = "E1 nx vss vdd kick 1"
INTO_OUTP = "E1 nx vdd kick vss 1"


def _deck(tmp_path, r, source=OUT_OF_OUTP):
    deck = (ROOT / "benches" / "kick_charge.sp").read_text()
    if not re.search(r"(?m)^\.include circuits/inj_pair\.sp$", deck):
        raise AssertionError("the deck no longer includes circuits/inj_pair.sp")
    stand_in = tmp_path / "stand_in.sp"
    stand_in.write_text(STAND_IN.format(r=r, source=source))
    path = tmp_path / "deck.sp"
    path.write_text(re.sub(r"(?m)^\.include circuits/inj_pair\.sp$", f".include {stand_in}", deck))
    log = tmp_path / "run.log"
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120)
    log.write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return subprocess.run([sys.executable, str(ROOT / "benches" / "kick_charge.py"), str(log)],
                          capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_on_a_resistor(tmp_path):
    # the kick's pulse (100 ps at half swing, 20 ps edges, 1.2 V) into a 100 ohm resistor's far
    # end: Q = 1.2 V x 100 ps / 100 ohm = 1.2 pC; with the far end at vdd + v(kick) the current
    # flows into outp: -1.2 pC; 200 ohm halves it
    q = _figures(_deck(tmp_path, 100.0))
    assert q["charge_pc"] == pytest.approx(1.2, rel=0.01)
    assert q["peak_ma"] == pytest.approx(12.0, rel=0.01)
    assert _figures(_deck(tmp_path, 100.0, INTO_OUTP))["charge_pc"] == pytest.approx(-1.2, rel=0.01)
    assert _figures(_deck(tmp_path, 200.0))["charge_pc"] == pytest.approx(0.6, rel=0.01)
