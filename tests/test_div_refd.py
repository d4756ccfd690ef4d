"""Tests of the loop bench's div_refd_ps (onilck/loopdeck.py, div_refd_offsets and div_refd): the
locked div edge less the refd edge the detector samples it with, over the last LAST reference
cycles, positive when div comes later."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import loopdeck  # noqa: E402

VDD = 1.2
T_REF = loopdeck.T_REF
REFD_AFTER_REF = 1.23e-9          # refd's delay after each ref edge in these synthetic runs
DT = 1e-12


def pulses(t, mids, width=4e-9, edge=20e-12):
    """0..VDD pulses with linear edges whose rising vdd/2 points lie at each of mids."""
    v = np.zeros_like(t)
    for m in mids:
        s = m - edge / 2
        up = np.clip((t - s) / edge, 0, 1)
        down = np.clip((t - s - width) / edge, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def run_of(offsets, cycles=20, t0=1e-9):
    """ref rising at t0 + k T_REF, refd REFD_AFTER_REF later, div offsets[k] after refd k (the last
    len(offsets) cycles; 0 before them), as a run's vectors."""
    t = np.arange(0, t0 + cycles * T_REF + 0.5e-9, DT)
    ref = t0 + np.arange(cycles) * T_REF
    refd = ref + REFD_AFTER_REF
    off = np.zeros(cycles)
    off[cycles - len(offsets):] = offsets
    return {"time": t, "v(ref)": pulses(t, ref), "v(xtop.refd)": pulses(t, refd), "v(div)": pulses(t, refd + off)}


def window(r):
    ref = loopdeck.meas.crossings(r["time"], r["v(ref)"], VDD / 2, "rise")
    t_from = ref[-(loopdeck.LAST + 1)]
    return t_from, t_from + loopdeck.LAST * T_REF


def test_known_offset_and_sign():
    late = loopdeck.div_refd(run_of([30e-12] * 17), VDD)
    assert late.size == loopdeck.LAST
    assert np.allclose(late, 30e-12, atol=0.05e-12)
    early = loopdeck.div_refd(run_of([-30e-12] * 17), VDD)
    assert np.allclose(early, -30e-12, atol=0.05e-12)     # a swapped sign reads +30


def test_mean_over_the_window_only():
    # the window's 16 refd edges follow ref edges -17 to -2: unequal offsets there (10 and 50 ps,
    # mean 30: a factor of 2 reads 60 or 15), and 200 ps on every cycle before them
    offsets = [10e-12, 50e-12] * 8 + [0.0]          # the last cycle's refd lies after the window
    r = run_of([200e-12] * 5 + offsets, cycles=22)
    got = loopdeck.div_refd(r, VDD)
    assert got.size == loopdeck.LAST
    assert np.mean(got) == pytest.approx(30e-12, abs=0.05e-12)
    assert sorted(set(np.round(got * 1e12, 1))) == [10.0, 50.0]


def test_nearest_div_edge_either_way():
    # a div edge 3.9 ns after refd is nearer it than the next refd (4.1 ns on): +3.9 ns; one 3.9 ns
    # before refd is nearer it than the refd before (4.1 ns back): -3.9 ns
    assert np.allclose(loopdeck.div_refd(run_of([3.9e-9] * 17), VDD), 3.9e-9, atol=0.05e-12)
    assert np.allclose(loopdeck.div_refd(run_of([-3.9e-9] * 17), VDD), -3.9e-9, atol=0.05e-12)
    # two div edges about one refd edge, 40 ps on one side and 60 ps on the other, in both orders
    t = np.arange(0, 12e-9, DT)
    refd = pulses(t, [5e-9])
    near_before = pulses(t, [5e-9 - 40e-12, 5e-9 + 60e-12], width=20e-12, edge=5e-12)
    near_after = pulses(t, [5e-9 - 60e-12, 5e-9 + 40e-12], width=20e-12, edge=5e-12)
    got_b = loopdeck.div_refd_offsets(t, near_before, refd, VDD, 1e-9, 11e-9, count=1)
    got_a = loopdeck.div_refd_offsets(t, near_after, refd, VDD, 1e-9, 11e-9, count=1)
    assert got_b[0] == pytest.approx(-40e-12, abs=0.05e-12)
    assert got_a[0] == pytest.approx(40e-12, abs=0.05e-12)


def test_no_div_edges_fails():
    r = run_of([0.0] * 17)
    r["v(div)"] = np.zeros_like(r["time"])
    with pytest.raises(ValueError):
        loopdeck.div_refd(r, VDD)


def test_div_far_from_refd_fails():
    # div edges only in the first cycles: the window's refd edges have none within half a cycle
    r = run_of([0.0] * 17)
    t = r["time"]
    r["v(div)"] = pulses(t, [1e-9 + REFD_AFTER_REF])     # one edge, at the first cycle's refd
    with pytest.raises(ValueError):
        loopdeck.div_refd(r, VDD)


def test_missing_vector_fails():
    for name in ("v(div)", "v(xtop.refd)", "v(ref)", "time"):
        r = run_of([0.0] * 17)
        del r[name]
        with pytest.raises(ValueError):
            loopdeck.div_refd(r, VDD)


def test_garbled_input_fails():
    r = run_of([0.0] * 17)
    t_from, t_to = window(r)
    bad = r["v(div)"].copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError):
        loopdeck.div_refd_offsets(r["time"], bad, r["v(xtop.refd)"], VDD, t_from, t_to)
    with pytest.raises(ValueError):                           # a vector of another length
        loopdeck.div_refd_offsets(r["time"], r["v(div)"][:-5], r["v(xtop.refd)"], VDD, t_from, t_to)
    with pytest.raises(ValueError):                           # a window outside the record
        loopdeck.div_refd_offsets(r["time"], r["v(div)"], r["v(xtop.refd)"], VDD, t_from, t_to + 10e-9)
    with pytest.raises(ValueError):                           # a count of refd edges other than asked
        loopdeck.div_refd_offsets(r["time"], r["v(div)"], r["v(xtop.refd)"], VDD, t_from, t_to, count=15)


def test_the_loop_deck_saves_div_and_refd():
    for name in loopdeck.DIV_REFD_NODES:
        assert name in loopdeck.SAVED
