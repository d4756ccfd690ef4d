"""The model bench's own reductions (benches/model.py): the relock phases and the lock's phase
against the pull curve's zeros. No simulation is run here."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from onilck import model as m

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def two_zero_curve(e1=248e-12):
    """Stable zeros at 0 and e1, unstable a quarter period from them (a product of sines)."""
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 2000, endpoint=False)
    roots = [2 * np.pi * z / m.T0 for z in (0.0, 125e-12, e1, 375e-12)]
    x = 2 * np.pi * e / m.T0
    p = -130e-12 * np.prod([np.sin((x - r) / 2) for r in roots], axis=0)
    return m.PullCurve(e, p)


def test_relock_phases_cover_a_tank_period_16_about_each_zero():
    ph = np.array(bench.RELOCK_PHASES_S)
    assert ph.size == 32
    fine = ph % m.T0
    assert np.sort(fine) == pytest.approx((np.arange(32) + 0.5) * m.T0 / 32, abs=1e-22)
    # 16 within a quarter period of the zero the tank left, 16 nearer the one half a period away
    near = np.abs(m.wrap_array(fine, m.T0)) < m.T0 / 4
    assert near.sum() == 16
    # every divider slot (whole tank periods within a reference cycle) twice, and phases k and
    # k + 16 half a period apart in the same slot
    slots = np.round((ph - fine) / m.T0).astype(int) % 16
    assert sorted(slots) == sorted(list(range(16)) * 2)
    assert (fine[16:] - fine[:16]) == pytest.approx(np.full(16, m.T0 / 2), abs=1e-22)


def test_lock_phase_against_the_zero_it_sits_at():
    curve = two_zero_curve()
    rng = np.random.default_rng(2)
    # the trace before lock wanders; after the first locked cycle, 3 ps after the other zero,
    # straddling the wrap at +-T0/2
    e_lock = m.wrap(248e-12 + 3e-12, m.T0)
    e_after = m.wrap_array(e_lock + rng.normal(0, 1.5e-12, 400), m.T0)
    trace = [{"locked": 0, "e_ps": x} for x in rng.uniform(-250, 250, 50)]
    trace += [{"locked": 1, "e_ps": x * 1e12} for x in e_after]
    assert (e_after < 0).any() and (e_after > 0).any()
    got = bench.lock_phase(curve, trace, 300)
    assert got["zero_s"] == pytest.approx(248e-12, abs=0.01e-12)
    assert got["offset_s"] == pytest.approx(3e-12, abs=0.3e-12)
    assert got["e_s"] == pytest.approx(e_lock, abs=0.3e-12)
    # at the pol = 0 zero, 2 ps before it
    trace = [{"locked": 1, "e_ps": -2.0 + 0.1 * np.sin(k)} for k in range(400)]
    got = bench.lock_phase(curve, trace, 300)
    assert got["zero_s"] == 0.0 and got["offset_s"] == pytest.approx(-2e-12, abs=0.02e-12)
    with pytest.raises(m.NoLock):                     # never locked
        bench.lock_phase(curve, [{"locked": 0, "e_ps": 0.0}] * 100, 30)
    with pytest.raises(ValueError):                   # too short past lock
        bench.lock_phase(curve, [{"locked": 1, "e_ps": 0.0}] * 10, 300)
    with pytest.raises(ValueError):                   # garbled phases
        bench.lock_phase(curve, [{"locked": 1, "e_ps": float("nan")}] * 400, 300)
