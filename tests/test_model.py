"""Known answers of the pulled oscillator's model (onilck/model.py)."""

import json
import math

import numpy as np
import pytest

from onilck import model as m


def sine_curve(amplitude_s: float, samples: int = 200) -> m.PullCurve:
    e = np.linspace(-m.T0 / 2, m.T0 / 2, samples, endpoint=False)
    return m.PullCurve(e, amplitude_s * np.sin(2 * np.pi * e / m.T0))


def flat_law(f_hz: float = m.F0) -> m.CapLaw:
    """A law whose frequency does not move with the codes: f_hz at every code."""
    l_h = 1e-9
    c = 1 / ((2 * math.pi * f_hz) ** 2 * l_h)
    return m.CapLaw(l_h, c, (0,) * 6, (0, 127), (0.0, 0.0))


def params(curve, law=None, **kw) -> m.Params:
    base = dict(z0_s=0.0, ztrim_step_s=3e-12, det_sigma_s=0.0, walk_s=0.0, dac_tau_s=0.0)
    base.update(kw)
    return m.Params(law or flat_law(), curve, **base)


def test_first_order_step_decays_by_one_minus_beta():
    beta = 0.3
    amp = beta * m.T0 / (2 * math.pi)          # P'(0) = 2 pi A / T0 = beta
    p = params(sine_curve(amp, 2000))
    y = m.step_response(p, 0, 64, cycles=60, step_s=1e-13)
    left = 1 - y                                 # what is left of the step
    ratios = left[1:10] / left[:9]
    assert np.allclose(ratios, 1 - beta, atol=2e-3), ratios
    # with beta = 0.3 the exact -3 dB is 7.1 MHz (model equations); the step response gives it too
    assert m.bandwidth_hz(0.3) == pytest.approx(7.1e6, rel=0.015)
    assert m.bandwidth_from_step(y) == pytest.approx(m.bandwidth_hz(beta), rel=0.01)
    assert m.bandwidth_hz(0.22) == pytest.approx(4.9e6, rel=0.02)
    assert m.bandwidth_hz(0.6) > 2 * m.bandwidth_hz(0.3)


def test_lock_point_and_drift_sign():
    amp = 20e-12
    curve = sine_curve(amp)
    assert curve.lock_point(10e-12) == pytest.approx(m.T0 / (2 * math.pi) * math.asin(0.5), rel=1e-3)
    assert curve.lock_point(-10e-12) < 0 < curve.lock_point(10e-12)
    lo, hi = curve.pull_range()
    assert hi == pytest.approx(amp, rel=1e-3) and lo == pytest.approx(-amp, rel=1e-3)
    with pytest.raises(m.NoLock):
        curve.lock_point(2.5 * amp)
    # a tank faster than 16 f_ref gains advance: d > 0
    p = params(curve)
    assert p.drift_s(m.F0 * 1.001) == pytest.approx(m.N * m.T0 * 0.001 / 1.001, rel=1e-9)
    assert p.drift_s(m.F0 * 0.999) < 0


def test_oscillator_settles_at_lock_point_and_detector_reads_sign():
    amp = 20e-12
    law = flat_law(m.F0 * 1.0005)                # drift 4 ps a cycle
    p = params(sine_curve(amp), law, z0_s=2e-12)
    osc = m.Oscillator(p, 0, 64, theta_s=100e-12)
    for _ in range(200):
        osc.step(True, 0, 64)
    d = p.drift_s(law.f_hz(0, 64))
    # the fixed point of e[n+1] = e[n] - P(e[n]) + d: the phase each pulse meets is e_ss, P(e_ss) = d
    assert osc.e == pytest.approx(p.pull.lock_point(d), abs=1e-14)
    osc.align_divider()
    advance = osc.div_advance()
    assert osc.bb(m.ZMID) == int(advance > 2e-12)
    # a higher trim code moves refd later, so the zero to a smaller advance
    assert p.zero_s(m.ZMID + 1) == pytest.approx(p.zero_s(m.ZMID) - 3e-12)
    # without pulses the tank runs away by d a cycle
    before = osc.theta
    for _ in range(10):
        osc.step(False, 0, 64)
    assert osc.theta - before == pytest.approx(10 * d, rel=1e-9)


def test_from_scan_finds_the_stable_zero():
    period = m.T0
    a = np.linspace(0, period, 21, endpoint=False)
    # a switch's curve, periodic in half a period: rising zeros at 370 ps and 120 ps
    shift = 15e-12 * np.sin(4 * np.pi * (a - 370e-12) / period)
    curve = m.PullCurve.from_scan(a, shift)
    # the pol = 0 zero: the rising zero nearest the tank's rising crossing (120 ps, not 370 ps)
    assert curve.arrival0_s == pytest.approx(120e-12, abs=3e-12)
    assert curve(0.0) == 0.0 and curve(-period / 2) == 0.0
    assert curve.slope(0.0) > 0
    assert curve.stable_zeros() == [-period / 2, 0.0]
    # the unstable zeros (shift falling through zero) are not taken: negated, the rising zeros are
    # a quarter period on (245 ps and 495 ps), and 495 ps is nearest the crossing
    curve_neg = m.PullCurve.from_scan(a, -shift)
    assert curve_neg.arrival0_s == pytest.approx(495e-12, abs=3e-12)


def test_jitter_integral_of_a_known_density():
    f = np.logspace(3, 8, 4000)
    white = np.full_like(f, 1e-15)                 # -150 dBc/Hz of buffer noise, not shaped
    zero = np.zeros_like(f)
    r = m.jitter(0.3, f, zero, zero, white, l_ref_dbc=-400)
    band = 62.5e6 - 10e3
    want = math.sqrt(2 * 1e-15 * band) / (2 * math.pi * m.F0)
    assert r["total_s"] == pytest.approx(want, rel=2e-3)
    assert r["buf_s"] == pytest.approx(want, rel=2e-3)
    # the reference floor: -150 dBc/Hz times 16^2 through the low-pass; its rms below that of the
    # unshaped floor times 16
    r2 = m.jitter(0.3, f, zero, zero, zero)
    assert 0 < r2["ref_s"] < 16 * want
    # the oscillator's noise through the high-pass is suppressed at low offsets
    osc = 1e-9 * (1e6 / f) ** 2
    r3 = m.jitter(0.3, f, zero, osc, zero, l_ref_dbc=-400)
    assert r3["osc_s"] < math.sqrt(2 * np.trapezoid(osc[(f >= 1e4) & (f <= 62.5e6)],
                                                   f[(f >= 1e4) & (f <= 62.5e6)])) / (2 * math.pi * m.F0)


def test_garbled_and_missing_parameters_fail():
    curve = sine_curve(20e-12)
    good = params(curve).to_dict()
    assert m.Params.from_dict(good).z0_s == 0.0
    bad = dict(good)
    del bad["pull"]
    with pytest.raises(ValueError):
        m.Params.from_dict(bad)
    bad = dict(good, z0_s="n/a")
    with pytest.raises(ValueError):
        m.Params.from_dict(bad)
    bad = dict(good, det_sigma_s=float("nan"))
    with pytest.raises(ValueError):
        m.Params.from_dict(bad)
    with pytest.raises(ValueError):
        m.PullCurve([0, 1e-12], [0, 1e-12])        # too few samples
    with pytest.raises(ValueError):                # P(0) != 0
        e = np.linspace(-m.T0 / 2, m.T0 / 2, 50, endpoint=False)
        m.PullCurve(e, 1e-12 + 0 * e)
    with pytest.raises(ValueError):                # an unstable zero at e = 0
        e = np.linspace(-m.T0 / 2, m.T0 / 2, 50, endpoint=False)
        m.PullCurve(e, -np.sin(2 * np.pi * e / m.T0) * 1e-11)
    with pytest.raises(ValueError):
        m.jitter(0.3, [1, 2, 3], [0, 0, 0], [0, 0, 0], [0, 0, 0])   # grid does not cover the band
    with pytest.raises(ValueError):
        m.bandwidth_hz(0.9)


def test_measured_curve_keeps_its_zero_pull_arrival_through_a_dict():
    # a scan's zero-pull arrival (the loop deck places its pulses from it) survives to_dict/from_dict,
    # and the whole Params come back equal, the fold with them
    a = np.linspace(0, m.T0, 15, endpoint=False)
    curve = m.PullCurve.from_scan(a, 20e-12 * np.sin(4 * np.pi * (a - 50e-12) / m.T0), m.T0)
    assert curve.arrival0_s == pytest.approx(50e-12, abs=15e-12)
    p = params(curve)
    back = m.Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert back.pull.arrival0_s == curve.arrival0_s and back.pull.folded
    assert back.to_dict() == p.to_dict()
    plain = p.to_dict()["pull"]
    del plain["arrival0_s"]                        # a curve given by its samples has none
    assert not hasattr(m.PullCurve.from_dict(plain), "arrival0_s")
    # a folded curve whose table is not symmetric (garbled) fails; so does a folded flag not a bool
    bad = p.to_dict()["pull"]
    bad["p_s"][3] += 1e-12
    with pytest.raises(ValueError, match="pairs half a period apart"):
        m.PullCurve.from_dict(bad)
    bad = p.to_dict()["pull"]
    bad["e_s"] = bad["e_s"][1:]
    bad["p_s"] = bad["p_s"][1:]
    with pytest.raises(ValueError, match="pairs half a period apart"):
        m.PullCurve.from_dict(bad)
    with pytest.raises(ValueError):
        m.PullCurve.from_dict(dict(p.to_dict()["pull"], folded="yes"))


# ---- the pull curve's fit near its zero (PullCurve.from_scan with fit_half_s) ------------------

def skewed_shift(a, a0=291e-12):
    """A known, non-sinusoidal scan, periodic in half a period: its rising zeros at a0 and a0 - T0/2,
    slope there 4 pi / T0 (20 + 6) ps = 0.6535."""
    x = 4 * np.pi * (np.asarray(a) - a0) / m.T0
    return 20e-12 * np.sin(x) + 6e-12 * (np.cos(x) - 1) + 3e-12 * np.sin(2 * x)


def skewed_slope(e):
    x = 4 * np.pi * e / m.T0
    return 4 * np.pi / m.T0 * (20e-12 * np.cos(x) - 6e-12 * np.sin(x) + 6e-12 * np.cos(2 * x))


def two_run_scan(a0=291e-12, offset=2.5e-12):
    """A coarse run over the period (7 pulses, on 7 phases folded) and a dense one (8 within +-20 ps
    of an estimate that is offset from the true zero)."""
    coarse = np.arange(7) * m.T0 / 7 + 3e-12
    dense = a0 + offset + np.linspace(-20e-12, 20e-12, 8)
    return np.concatenate([coarse, dense])


def test_fit_gives_the_zero_and_the_slope_of_a_known_curve_in_both_orders():
    a = two_run_scan()
    s = skewed_shift(a)
    want = skewed_slope(0.0)
    assert want == pytest.approx(0.6535, abs=1e-4)
    for order in (slice(None), slice(None, None, -1)):
        curve = m.PullCurve.from_scan(a[order], s[order], m.T0, fit_half_s=25e-12)
        # the rising zero nearest the crossing: 291 - 250 = 41 ps
        assert curve.arrival0_s == pytest.approx(41e-12, abs=0.02e-12)
        assert curve.slope(0.0) == pytest.approx(want, rel=2e-3)
        assert curve(0.0) == 0.0
        # off the zero, inside the fit: value and slope of the known curve
        assert curve.slope(8e-12) == pytest.approx(skewed_slope(8e-12), rel=5e-3)
        assert curve(-10e-12) == pytest.approx(skewed_shift(291e-12 - 10e-12), abs=0.02e-12)
        # the same at the other zero, half a period on: the fit stands there too
        assert curve.slope(-m.T0 / 2) == curve.slope(0.0)
        assert curve(-m.T0 / 2 - 10e-12) == pytest.approx(curve(-10e-12), abs=1e-24)
        # far from the zero the samples stand, linearly interpolated, at their phase and half a
        # period on
        far = a[3] - curve.arrival0_s
        assert curve(far) == pytest.approx(skewed_shift(a[3]), abs=1e-18)
        assert curve(far + m.T0 / 2) == pytest.approx(skewed_shift(a[3]), abs=1e-18)
    # the chord between two samples, as before, reads the slope wrong by more than the fit does
    chord = m.PullCurve.from_scan(a[:7], s[:7], m.T0)
    fitted = m.PullCurve.from_scan(a, s, m.T0, fit_half_s=25e-12)
    assert abs(chord.slope(0.0) / want - 1) > 5 * abs(fitted.slope(0.0) / want - 1)
    # a curve twice as strong has twice the slope; a reversed sign moves the zero half a period
    twice = m.PullCurve.from_scan(a, 2 * s, m.T0, fit_half_s=25e-12)
    assert twice.slope(0.0) == pytest.approx(2 * want, rel=2e-3)


def test_fit_averages_noise_and_the_lock_point_follows_the_fit():
    a = two_run_scan()
    rng = np.random.default_rng(7)
    s = skewed_shift(a) + rng.normal(0.0, 0.1e-12, a.size)      # 0.1 ps rms on each shift
    curve = m.PullCurve.from_scan(a, s, m.T0, fit_half_s=25e-12)
    assert curve.arrival0_s == pytest.approx(41e-12, abs=0.3e-12)
    assert curve.slope(0.0) == pytest.approx(skewed_slope(0.0), rel=0.05)
    # the lock point for a drift of 2 ps: where the fitted P is 2 ps
    e = curve.lock_point(2e-12)
    assert curve(e) == pytest.approx(2e-12, abs=1e-16)
    assert e == pytest.approx(2e-12 / skewed_slope(0.0), rel=0.08)


def test_fit_fails_on_too_few_samples_near_the_zero_and_on_garbled_input():
    a = np.arange(7) * m.T0 / 7 + 3e-12                           # folded 36 ps apart: two within 25 ps
    s = skewed_shift(a)
    with pytest.raises(ValueError, match="within"):
        m.PullCurve.from_scan(a, s, m.T0, fit_half_s=25e-12)
    dense_one_side = np.concatenate([a, 291e-12 + np.linspace(1e-12, 20e-12, 6)])
    with pytest.raises(ValueError, match="two on each side"):
        m.PullCurve.from_scan(dense_one_side, skewed_shift(dense_one_side), m.T0, fit_half_s=25e-12)
    good = two_run_scan()
    bad = skewed_shift(good)
    bad[10] = float("nan")
    with pytest.raises(ValueError):
        m.PullCurve.from_scan(good, bad, m.T0, fit_half_s=25e-12)
    with pytest.raises(ValueError):
        m.PullCurve.from_scan(good, skewed_shift(good)[:-1], m.T0, fit_half_s=25e-12)
    with pytest.raises(ValueError):
        m.PullCurve.from_scan(good, skewed_shift(good), m.T0, fit_half_s=float("nan"))


def test_fitted_curve_comes_back_equal_through_a_dict():
    a = two_run_scan()
    curve = m.PullCurve.from_scan(a, skewed_shift(a), m.T0, fit_half_s=25e-12)
    back = m.PullCurve.from_dict(json.loads(json.dumps(curve.to_dict())))
    for e in (-15e-12, 0.0, 3e-12, 12e-12, 100e-12):
        assert back(e) == curve(e) and back.slope(e) == curve.slope(e)
    assert back.fit == curve.fit and back.arrival0_s == curve.arrival0_s
    d = curve.to_dict()
    del d["fit"]["coef_ps"]
    with pytest.raises(ValueError):
        m.PullCurve.from_dict(d)


def test_pull_and_law_in_plain_floats_equal_numpys_to_the_last_bit():
    """The step's pull curve and frequency law evaluate in plain floats (model._interp, Horner's
    rule for the fit): every value equals np.interp's, or the fit's Polynomial's, bit for bit."""
    rng = np.random.default_rng(5)
    a = np.sort(rng.uniform(0, m.T0, 120))
    s = 20e-12 * np.sin(4 * np.pi * (a - 0.2e-9) / m.T0) + 3e-12 * np.sin(8 * np.pi * a / m.T0)
    fitted = m.PullCurve.from_scan(a, s, fit_half_s=20e-12)
    for curve in (sine_curve(20e-12, 17), fitted, m.PullCurve.from_scan(a, s)):
        pts = np.concatenate((rng.uniform(-2 * m.T0, 2 * m.T0, 4000), rng.normal(0, 5e-12, 2000),
                              curve.e, np.nextafter(curve.e, 1.0), [0.0, -m.T0 / 2, m.T0 / 2, -1e-30]))
        for e in pts:
            x = m.wrap(float(e), curve.period)
            if curve._in_fit(x):                 # at the folded phase, near either zero
                want = float(curve._poly(curve._fit_phase(x) / m.PS)) * m.PS
            else:
                want = float(np.interp(x, curve.e, curve.p, period=curve.period))
            assert curve(e) == want, e
    assert any(fitted._in_fit(x) for x in rng.normal(0, 5e-12, 10))
    assert any(fitted._in_fit(x) for x in rng.normal(m.T0 / 2, 5e-12, 10))
    law = m.CapLaw(2.4e-9, 1.4e-12, (3e-14, 6e-14, 1.3e-13, 2.6e-13, 5.3e-13, 1.06e-12),
                   (0, 40, 60, 78, 94, 108, 127), (1.6e-13, 1.5e-13, 1.3e-13, 1.0e-13, 7e-14, 4e-14, 1.6e-14))
    for dac in np.concatenate((rng.uniform(-3, 130, 400), law.dac_codes, np.arange(0, 128, 0.5))):
        for bank in (0, 21, 42, 63):
            c = law.c_fixed_f + sum(law.c_bits_f[k] for k in range(6) if (bank >> k) & 1)
            assert law.capacitance(bank, dac) == c + float(np.interp(float(dac), law.dac_codes, law.c_var_f))


# ---- two stable zeros (a switch across the tank) ----------------------------------------------

def four_root(x, roots, a):
    """a * prod sin((x - r) / 2) over four roots: 2 pi periodic, a simple zero at each root."""
    out = a
    for r in roots:
        out = out * np.sin((np.asarray(x) - r) / 2)
    return out


def four_root_slope(r, roots, a):
    return a / 2 * np.prod([np.sin((r - q) / 2) for q in roots if q != r])


# the zeros as phases after the pol = 0 zero (s): stable at 0 and 235 ps, unstable at 105 and 380
ZEROS = (0.0, 105e-12, 235e-12, 380e-12)


def two_zero_shift(a, a0, amp=-130e-12, zeros=ZEROS):
    """A known scan with two stable zeros: at a0 (the pol = 0 one, near the rising crossing) and at
    a0 + 235 ps (the steeper one), unstable ones between."""
    roots = [2 * np.pi * z / m.T0 for z in zeros]
    return four_root(2 * np.pi * (np.asarray(a) - a0) / m.T0, roots, amp)


def two_zero_slopes(amp=-130e-12, zeros=ZEROS):
    roots = [2 * np.pi * z / m.T0 for z in zeros]
    return [four_root_slope(r, roots, amp) * 2 * np.pi / m.T0 for r in (roots[0], roots[2])]


def two_zero_scan(a0, n_coarse=7, first=315e-12):
    coarse = (first + np.arange(n_coarse) * m.T0 / n_coarse) % m.T0
    dense = (a0 + np.linspace(-20e-12, 20e-12, 6)) % m.T0
    return np.concatenate([coarse, dense])


def test_two_zero_known_answers():
    s0, s1 = two_zero_slopes()
    # the other zero is the steeper: the rule must not pick it
    assert s0 == pytest.approx(0.3412, abs=1e-4) and s1 == pytest.approx(0.4684, abs=1e-4)
    assert s1 > 1.2 * s0


def sym_shift(a, a0, slope=0.40, bend=4e-12):
    """A switch's curve, periodic in half a period: A sin 2x + bend (cos 2x - 1), x = 2 pi (a - a0)/T0,
    A = slope T0 / (4 pi): rising zeros at a0 and a0 + T0/2 with that slope, its pull range
    -sqrt(A^2 + bend^2) - bend to sqrt(A^2 + bend^2) - bend."""
    x = 2 * np.pi * (np.asarray(a) - a0) / m.T0
    amp = slope * m.T0 / (4 * np.pi)
    return amp * np.sin(2 * x) + bend * (np.cos(2 * x) - 1)


def sym_range(slope=0.40, bend=4e-12):
    amp = slope * m.T0 / (4 * np.pi)
    r = math.hypot(amp, bend)
    return -r - bend, r - bend


def product_scan(a0, first=315e-12, n_coarse=7, dense_at=None):
    """The product's scan: 7 coarse pulses on a grid over the period from `first`, 6 dense within
    +-25 ps of dense_at (default a0)."""
    coarse = (first + np.arange(n_coarse) * m.T0 / n_coarse) % m.T0
    dense = ((a0 if dense_at is None else dense_at) + np.linspace(-25e-12, 25e-12, 6)) % m.T0
    return np.concatenate([coarse, dense])


def test_folded_scan_recovers_a_half_period_curve():
    # known answers: the zeros at 0 and exactly -T0/2, one slope, one pull range
    lo_want, hi_want = sym_range()
    for a0 in (20e-12, 480e-12, 140e-12):         # after the rising crossing, before it, and far
        for n_coarse in (7, 31):
            a = product_scan(a0, n_coarse=n_coarse)
            s = sym_shift(a, a0)
            for order in (slice(None), slice(None, None, -1)):
                curve = m.PullCurve.from_scan(a[order], s[order], m.T0, fit_half_s=40e-12)
                assert curve.folded
                # the pol = 0 zero: of a0 and a0 + T0/2 the one nearest the rising crossing
                want = min((a0 % m.T0, (a0 + m.T0 / 2) % m.T0), key=lambda z: abs(m.wrap(z, m.T0)))
                assert curve.arrival0_s == pytest.approx(want, abs=0.05e-12)
                assert curve.stable_zeros() == [-m.T0 / 2, 0.0]
                assert curve.slope(0.0) == pytest.approx(0.40, rel=5e-3)
                assert curve.slope(-m.T0 / 2) == curve.slope(0.0)
                assert curve.pull_range(near=-m.T0 / 2) == curve.pull_range()
                if n_coarse == 31:                   # folded 8 ps apart: the range's ends to 0.3 ps
                    lo, hi = curve.pull_range()
                    assert lo == pytest.approx(lo_want, abs=0.3e-12)
                    assert hi == pytest.approx(hi_want, abs=0.3e-12)
    # twice the pull is twice the slope; the sign swapped, the zeros a quarter period on
    a = product_scan(20e-12)
    assert m.PullCurve.from_scan(a, 2 * sym_shift(a, 20e-12), fit_half_s=40e-12).slope(0.0) == \
        pytest.approx(0.80, rel=5e-3)
    # negated (no bend), the rising zeros are a quarter period on: 145 and 395 ps, and 395 ps is
    # nearest the rising crossing
    b = product_scan(145e-12)
    neg = m.PullCurve.from_scan(b, -sym_shift(b, 20e-12, bend=0.0), fit_half_s=40e-12)
    assert neg.arrival0_s == pytest.approx(395e-12, abs=0.05e-12)
    with pytest.raises(ValueError, match="within"):          # the dense run is at the falling zero
        m.PullCurve.from_scan(a, -sym_shift(a, 20e-12), fit_half_s=40e-12)


def test_fold_copies_each_sample_half_a_period_on():
    a, s = m.PullCurve.fold([10e-12, 490e-12, 510e-12], [1e-12, -2e-12, 3e-12])
    assert a == pytest.approx([10e-12, 490e-12, 10e-12, 260e-12, 240e-12, 260e-12], abs=1e-24)
    assert s.tolist() == [1e-12, -2e-12, 3e-12, 1e-12, -2e-12, 3e-12]
    with pytest.raises(ValueError):
        m.PullCurve.fold([10e-12, float("nan")], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        m.PullCurve.fold([10e-12, 20e-12], [1e-12])


def test_the_dense_run_at_the_other_zero_stands_for_the_pol0_one():
    a0 = 20e-12
    here = product_scan(a0)
    there = product_scan(a0, dense_at=a0 + m.T0 / 2)
    c0 = m.PullCurve.from_scan(here, sym_shift(here, a0), fit_half_s=40e-12)
    c1 = m.PullCurve.from_scan(there, sym_shift(there, a0), fit_half_s=40e-12)
    assert c1.arrival0_s == pytest.approx(c0.arrival0_s, abs=1e-18)
    assert c1.slope(0.0) == pytest.approx(c0.slope(0.0), rel=1e-9)


def test_an_asymmetric_curve_folded_has_zeros_half_a_period_apart_with_one_slope():
    zeros = (0.0, 100e-12, 243e-12, 390e-12)      # the other zero 7 ps early, the two slopes unlike
    s0, s1 = two_zero_slopes(zeros=zeros)
    assert s0 == pytest.approx(0.3057, abs=1e-4) and s1 == pytest.approx(0.5094, abs=1e-4)
    for a0 in (20e-12, 480e-12):
        a = product_scan(a0)
        s = two_zero_shift(a, a0, zeros=zeros)
        curves = [m.PullCurve.from_scan(a[o], s[o], m.T0, fit_half_s=40e-12)
                  for o in (slice(None), slice(None, None, -1))]
        for curve in curves:
            assert curve.stable_zeros() == [-m.T0 / 2, 0.0]
            assert curve.slope(-m.T0 / 2) == curve.slope(0.0)
            assert curve.pull_range(near=-m.T0 / 2) == curve.pull_range()
            # the folded zero between the pol = 0 zero and the other one folded onto it (7 ps
            # early), the slope between the two
            assert -7.5e-12 < m.wrap(curve.arrival0_s - a0, m.T0) < 0.5e-12
            assert 0.9 * min(s0, s1) < curve.slope(0.0) < 1.1 * max(s0, s1)
        assert curves[1].arrival0_s == pytest.approx(curves[0].arrival0_s, abs=1e-18)
        assert curves[1].slope(0.0) == pytest.approx(curves[0].slope(0.0), rel=1e-9)


def test_fit_window_counts_the_folded_samples_in_both_orders():
    a0 = 20e-12
    a = product_scan(a0)
    s = sym_shift(a, a0)
    for order in (slice(None), slice(None, None, -1)):
        w = m.PullCurve.fit_window(a[order], s[order], m.T0, 40e-12)
        assert w["ok"] and w["need"] == 6
        assert w["before"] + w["after"] == int(w["near"].sum())
        assert w["before"] >= 3 and w["after"] >= 3
        assert abs(m.wrap(w["a0_s"] - a0, m.T0)) < 1e-12
    # the zero between two samples with one of them alone on its side: short, and said so
    b = np.concatenate([(315e-12 + np.arange(7) * m.T0 / 7) % m.T0, a0 + np.array([-4, 6, 16, 26, 36, 46]) * 1e-12])
    for order in (slice(None), slice(None, None, -1)):
        w = m.PullCurve.fit_window(b[order], sym_shift(b[order], a0), m.T0, 25e-12)
        assert not w["ok"] and w["before"] == 1 and w["after"] == 3
        assert "two on each side" in w["message"]
    with pytest.raises(ValueError, match="1 before, 3 after"):
        m.PullCurve.from_scan(b, sym_shift(b, a0), m.T0, fit_half_s=25e-12)
    # the same samples with a wider window hold enough
    assert m.PullCurve.fit_window(b, sym_shift(b, a0), m.T0, 30e-12)["ok"]
    with pytest.raises(ValueError):
        m.PullCurve.fit_window(b, sym_shift(b, a0), m.T0, float("nan"))
    with pytest.raises(ValueError):
        m.PullCurve.fit_window(b, sym_shift(b, a0)[:-1], m.T0, 30e-12)


def test_lock_points_on_both_branches():
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 2000, endpoint=False)
    curve = m.PullCurve(e, two_zero_shift(e, 0.0))
    s0, s1 = two_zero_slopes()
    zs = curve.stable_zeros()
    assert len(zs) == 2 and zs[0] == 0.0
    e1 = zs[1]
    assert e1 == pytest.approx(235e-12, abs=0.01e-12)
    assert curve.slope(0.0) == pytest.approx(s0, rel=2e-3)
    assert curve.slope(e1) == pytest.approx(s1, rel=2e-3)
    assert curve.nearest_zero(-200e-12) == e1 and curve.nearest_zero(200e-12) == e1
    assert curve.nearest_zero(e1 + m.T0) == e1
    assert curve.nearest_zero(40e-12) == 0.0
    d = 1.5e-12
    x0 = curve.lock_point(d)
    x1 = curve.lock_point(d, near=e1)
    assert curve(x0) == pytest.approx(d, abs=1e-16) and curve(x1) == pytest.approx(d, abs=1e-16)
    assert x0 == pytest.approx(d / s0, rel=0.05)
    assert m.wrap(x1 - e1, m.T0) == pytest.approx(d / s1, rel=0.05)
    # a branch about a zero near T0/2 is unwrapped about it: this one passes T0/2
    lo, hi = curve.stable_branch(near=e1)
    assert lo < e1 < m.T0 / 2 < hi
    assert curve(lo) == pytest.approx(min(curve(x) for x in np.linspace(105e-12, 380e-12, 2000)), abs=0.05e-12)
    assert curve(hi) == pytest.approx(max(curve(x) for x in np.linspace(105e-12, 380e-12, 2000)), abs=0.05e-12)
    plo, phi = curve.pull_range(near=e1)
    assert plo < 0 < phi
    assert curve.pull_range() != (plo, phi)
    with pytest.raises(m.NoLock):
        curve.lock_point(phi * 1.01, near=e1)
    # the oscillator, started in the other zero's basin, settles there; pol = 1 then puts div
    # about half a period from e1, back at the detector's zero
    law = flat_law(m.F0 / (1 - d / (m.N * m.T0)))             # drift d a cycle
    p = params(curve, law)
    assert p.drift_s(law.f_hz(0, 64)) == pytest.approx(d, rel=1e-9)
    osc = m.Oscillator(p, 0, 64, theta_s=e1 + 40e-12 + 3 * m.T0)
    for _ in range(300):
        osc.step(True, 0, 64)
    assert osc.e == pytest.approx(x1, abs=1e-14)
    osc.pol = 1
    osc.align_divider()
    assert osc.div_advance() == pytest.approx(m.wrap(x1 - m.T0 / 2, m.T0), abs=1e-15)
    osc.pol = 0
    osc.align_divider()
    assert abs(osc.div_advance()) > 200e-12
    # the step response on either branch decays by 1 - beta there
    y0 = m.step_response(p, 0, 64, cycles=40, step_s=1e-13)
    y1 = m.step_response(p, 0, 64, cycles=40, step_s=1e-13, near=e1)
    assert ((1 - y0)[1:6] / (1 - y0)[:5]) == pytest.approx(np.full(5, 1 - curve.slope(x0)), abs=3e-3)
    assert ((1 - y1)[1:6] / (1 - y1)[:5]) == pytest.approx(np.full(5, 1 - curve.slope(x1)), abs=3e-3)


def test_settled_phase_against_either_zero():
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 2000, endpoint=False)
    near_half = (0.0, 125e-12, 248e-12, 375e-12)          # the other zero 2 ps from T0/2
    curve = m.PullCurve(e, two_zero_shift(e, 0.0, zeros=near_half))
    # a lock 2 ps after the pol = 0 zero
    rng = np.random.default_rng(3)
    train = 2e-12 + rng.normal(0, 1e-12, 500)
    got = curve.settled_phase(train)
    assert got["zero_s"] == 0.0 and got["offset_s"] == pytest.approx(np.mean(train), abs=1e-18)
    # a lock about a zero near -T0/2 whose phases straddle the wrap: the plain mean would be near 0
    zs = curve.stable_zeros()
    assert len(zs) == 2 and zs[1] == pytest.approx(248e-12, abs=0.01e-12)
    e1 = zs[1]
    train = m.wrap_array(e1 + 1e-12 + rng.normal(0, 3e-12, 500), m.T0)
    assert (train < 0).sum() > 100 and (train > 0).sum() > 100     # split across the wrap
    assert abs(np.mean(train)) < 150e-12                            # the plain mean: nowhere
    got = curve.settled_phase(train)
    assert got["zero_s"] == e1
    assert got["offset_s"] == pytest.approx(1e-12, abs=0.5e-12)
    assert got["e_s"] == pytest.approx(m.wrap(e1 + 1e-12, m.T0), abs=0.5e-12)
    with pytest.raises(ValueError):
        curve.settled_phase([])


def test_folded_lock_points_and_tracking_at_the_two_zeros_agree():
    a = product_scan(20e-12)
    curve = m.PullCurve.from_scan(a, sym_shift(a, 20e-12), fit_half_s=40e-12)
    d = 1.5e-12
    x0 = curve.lock_point(d)
    x1 = curve.lock_point(d, near=-m.T0 / 2)
    assert curve(x0) == pytest.approx(d, abs=1e-16)
    assert x0 == pytest.approx(d / 0.40, rel=0.05)
    assert abs(m.wrap(x1 - x0 - m.T0 / 2, m.T0)) < 1e-24
    assert curve.lock_point(d, near=240e-12) == x1           # the zero nearest 240 ps: -T0/2
    law = flat_law(m.F0 / (1 - d / (m.N * m.T0)))
    p = params(curve, law)
    b0 = m.bandwidth_from_step(m.step_response(p, 0, 64))
    b1 = m.bandwidth_from_step(m.step_response(p, 0, 64, near=-m.T0 / 2))
    assert b1 == pytest.approx(b0, rel=1e-6)
    assert b0 == pytest.approx(m.bandwidth_hz(curve.slope(x0)), rel=0.02)


def test_garbled_two_zero_scans_fail():
    a = product_scan(20e-12)
    s = sym_shift(a, 20e-12)
    # shifts that flip sign from sample to sample (noise, or counts mismatched): many rising zeros
    a15 = np.arange(15) * m.T0 / 15
    noise = 5e-12 * (-1.0) ** np.arange(15)
    with pytest.raises(ValueError, match="garbled"):
        m.PullCurve.chord_zero(a15, noise)
    with pytest.raises(ValueError, match="garbled"):
        m.PullCurve.from_scan(a15, noise)
    # a curve with one stable zero a period (not a switch's) folds into a garbled scan
    one = 20e-12 * np.sin(2 * np.pi * (a - 290e-12) / m.T0)
    with pytest.raises(ValueError, match="garbled"):
        m.PullCurve.from_scan(a, one, fit_half_s=40e-12)
    # a shift that never rises through zero
    with pytest.raises(m.NoLock):
        m.PullCurve.from_scan(a, np.abs(s) + 1e-12, fit_half_s=40e-12)
    # the dense samples a quarter period off, at the unstable zero: the fit refuses
    wrong = product_scan(20e-12, dense_at=145e-12)
    with pytest.raises(ValueError, match="within"):
        m.PullCurve.from_scan(wrong, sym_shift(wrong, 20e-12), fit_half_s=40e-12)
    bad = s.copy()
    bad[3] = float("inf")
    with pytest.raises(ValueError):
        m.PullCurve.from_scan(a, bad, fit_half_s=40e-12)
    with pytest.raises(ValueError):
        m.PullCurve.from_scan(a, s[:-1], fit_half_s=40e-12)
    with pytest.raises(ValueError):
        m.PullCurve.fold(a, "garbled")
    # a folded curve's samples repeated at one phase are merged, not refused
    twice = np.concatenate([a, a[:1] + m.T0 / 2])
    curve = m.PullCurve.from_scan(twice, sym_shift(twice, 20e-12), fit_half_s=40e-12)
    assert curve.slope(0.0) == pytest.approx(0.40, rel=5e-3)
