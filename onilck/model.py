"""The time-step model of the pulled oscillator (the specification's single model).

One step a reference cycle. Symbols as in the project's model equations (docs/model.md):
N = 16 tank cycles a reference cycle, f_ref = 125 MHz, f_0 = N f_ref, T_0 = 1/f_0 (500 ps).

State, in seconds of the 2 GHz tank:
- theta: the tank's advance over the ideal clock that is locked to the reference at the zero-pull point
  (positive = the tank's edges early). Unwrapped: a free-running tank gains whole periods.
- e = wrap(theta, T_0): the phase error that the next pulse sees, in [-T_0/2, T_0/2).
- k_div: the divider's alignment, the whole tank periods that div's edge is counted from. The
  divider's reset, released with the tank locked, sets k_div = round(theta / T_0 - pol / 2).
- pol: the polarity select of the divider's clock (the logic's output): 0 counts the tank's edges
  as designed, 1 counts the opposite edges, half a tank period away. A switch across the tank locks
  it at either of two zero crossings half a period apart; pol = 1 puts div back in the detector's
  slot when the tank sits at the other one.

One reference cycle:
    e[n+1] = e[n] - P(e[n]) + d,     d = N/f_0 - N/f_free
(the pulse's pull P, then the drift d that the free-running tank gains on the reference). P is the
pull curve measured at the corner (PullCurve); f_free comes from the frequency law (CapLaw) at the
bank code and at the DAC code seen through the DAC's output filter (a first-order lag of time
constant dac_tau_s). Without a pulse (injection off, or the reference absent) P is 0.

Two stable zeros: a switch across the tank pulls its differential voltage toward zero, so the tank
locks with a zero crossing at the pulse, rising or falling: P rises through zero twice a period.
e = 0 is the pol = 0 zero, the one at which the pulse's centre lands nearest the tank's rising
differential zero crossing; the other, e_1, lies at -T_0/2: the measured curve is folded by half a
period (PullCurve.fold: the switch and the tank are differential and symmetric, so the pull at a
phase is the pull half a period on, and every scan sample counts for both halves), and the two
zeros have one slope and one pull range. A lock at e_1 has
theta = e_1 + k T_0; with pol = 0 div's advance is then e_1 (wrapped), half a tank period off the
detector's zero, and with pol = 1 it is e_1 - T_0/2 (wrapped), the pol = 0 zero's (0 on a folded
curve). So the detector's zero z, which sets the lock at e_ss = z (+ k T_0) with pol = 0, sets it
at e_ss = T_0/2 + z with pol = 1; the zero-pull point there is e_1, so the injection phase offset
that the zero's trim must cancel is z against 0 with pol = 0, and z - (e_1 - T_0/2) with pol = 1
(z again on a folded curve: one trim for both zeros). The curve's branch, pull range and lock
point are taken about either zero (PullCurve.stable_branch and lock_point with near=); the model
itself (Oscillator, the logic around it) does not assume the fold, so a curve given by its samples
(PullCurve(e, p)) may still have two unlike zeros.

The detector: div's advance over its designed position is wrap(theta - (k_div + pol/2) T_0, T_ref); the bang-bang
decision is bb = 1 (div early) when that advance, plus the detector's noise, exceeds its zero z. The
zero is z(code) = z0_s - (code - ZMID) * ztrim_step_s: a higher trim code makes refd later.

Small signal (linear, about the lock point e_ss with P(e_ss) = d): beta = P'(e_ss), and a phase step
decays by (1 - beta) a reference cycle. Reference phase to output phase:
    H(z) = beta / (1 - (1 - beta) z^-1),   z = exp(j 2 pi f T_ref),
a low-pass with H(1) = 1; the oscillator's own noise sees 1 - H.

Jitter (an estimate): L_out = |H|^2 N^2 L_ref + |H|^2 L_pulse + |1 - H|^2 L_osc + L_buf, one-sided
rad^2/Hz, and sigma_t = sqrt(2 * integral of L_out from 10 kHz to 62.5 MHz) / (2 pi f_0).
"""

from __future__ import annotations

import bisect
import dataclasses
import math

import numpy as np

F_REF = 125e6
T_REF = 1 / F_REF
N = 16
F0 = N * F_REF
T0 = 1 / F0
ZMID = 16          # the detector-zero trim code at which refd has its nominal delay
L_REF_DBC = -150.0  # the specification's reference floor, dBc/Hz
JITTER_BAND = (10e3, 62.5e6)
PS = 1e-12          # the pull curve's fit works in picoseconds
FIT_DEGREE = 3      # the pull curve's least-squares polynomial near its zero (PullCurve.from_scan)
FIT_STEP_S = 0.25e-12   # the fit tabulated at this step in the curve's samples
FOLD_TOL_S = 1e-18      # a folded curve's pairs of samples lie half a period apart to within this
FOLD_MERGE_S = 1e-15    # folded samples closer than this are one phase measured twice: merged


class NoLock(ValueError):
    """The drift asked for lies outside the pull curve's range: no lock point."""


def wrap(x: float, period: float) -> float:
    """x wrapped into [-period/2, period/2)."""
    return (x + period / 2) % period - period / 2


def _finite(name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name} is not finite: {value!r}")
    return v


def _bisect(below, lo: float, hi: float, steps: int) -> float:
    """The point between lo and hi where the predicate below(x) turns from False (at lo) to True
    (at hi), by bisection."""
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if below(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def _interp(x: float, xp: list, fp: list) -> float:
    """np.interp(x, xp, fp) at one point, in plain floats (the model's step calls it every
    reference cycle, where numpy's call on a scalar costs more than the arithmetic), xp increasing.
    The same arithmetic as numpy's, so the same result to the last bit: fp[0] below xp[0], fp[-1]
    above xp[-1], fp[j] at a sample xp[j], and between samples j and j + 1
        slope * (x - xp[j]) + fp[j],   slope = (fp[j+1] - fp[j]) / (xp[j+1] - xp[j])
    (taken from sample j + 1 where that gives NaN)."""
    if x != x:
        return x
    if x < xp[0]:
        return fp[0]
    if x > xp[-1]:
        return fp[-1]
    j = bisect.bisect_right(xp, x) - 1
    if xp[j] == x:
        return fp[j]
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    y = slope * (x - xp[j]) + fp[j]
    if y != y:
        y = slope * (x - xp[j + 1]) + fp[j + 1]
        if y != y and fp[j] == fp[j + 1]:
            y = fp[j]
    return y


def _array(name: str, values, length: int | None = None) -> np.ndarray:
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if a.ndim != 1 or a.size == 0 or not np.isfinite(a).all():
        raise ValueError(f"{name} must be a non-empty 1-D array of finite numbers")
    if length is not None and a.size != length:
        raise ValueError(f"{name} has {a.size} values, not {length}")
    return a


# ---------------------------------------------------------------------------------------------
# The pull curve
# ---------------------------------------------------------------------------------------------

class PullCurve:
    """P(e): how much one injection pulse retards the tank's edge when it arrives with the tank e
    early (seconds), periodic in T_0, with P(0) = 0 and P'(0) > 0: e = 0 is a zero-pull point on a
    stable branch, the pol = 0 zero. The samples are linearly interpolated; a curve made by
    from_scan with a fit carries, near its zero, a least-squares polynomial (self.fit), which gives
    P and P' there.

    A switch across the tank pulls it toward either of its zero crossings, so its curve has two
    stable zeros half a period apart (stable_zeros). A folded curve (folded=True; from_scan makes
    every measured curve so) is periodic in T_0/2 too: its samples come in pairs half a period apart
    with equal pulls (the constructor checks it), and its fit stands at both zeros, e = 0 and
    e = -T_0/2. The branch, the pull range and the lock point are those around a given zero (near=,
    default the pol = 0 zero at e = 0); on a folded curve those about the other zero are the ones
    about e = 0 moved by half a period, so the two zeros have one slope and one pull range."""

    def __init__(self, e_s, p_s, period: float = T0, folded: bool = False):
        e = _array("pull curve phases", e_s)
        p = _array("pull curve shifts", p_s, e.size)
        if e.size < 6:
            raise ValueError(f"a pull curve needs at least 6 samples over the period, not {e.size}")
        if folded not in (True, False):
            raise ValueError(f"folded must be True or False, not {folded!r}")
        self.period = _finite("period", period)
        self.folded = bool(folded)
        self.fit = None
        order = np.argsort(wrap_array(e, self.period))
        self.e = wrap_array(e, self.period)[order]
        self.p = p[order]
        if np.any(np.diff(self.e) <= 0):
            raise ValueError("two pull curve samples at one phase")
        if self.folded:
            n = self.e.size // 2
            if (self.e.size % 2 or np.any(np.abs(self.e[n:] - self.e[:n] - self.period / 2) > FOLD_TOL_S)
                    or not np.array_equal(self.p[n:], self.p[:n])):
                raise ValueError("a folded pull curve's samples must come in pairs half a period apart "
                                 "with equal pulls")
        # the samples over one period from 0, with the neighbours across its ends, as np.interp
        # with period= builds them on every call: __call__ interpolates in them with _interp
        xp = self.e % self.period
        order = np.argsort(xp)
        xp, fp = xp[order], self.p[order]
        self._xp = np.concatenate((xp[-1:] - self.period, xp, xp[0:1] + self.period)).tolist()
        self._fp = np.concatenate((fp[-1:], fp, fp[0:1])).tolist()
        if abs(self(0.0)) > 1e-15 + 1e-6 * np.max(np.abs(self.p)):
            raise ValueError(f"P(0) = {self(0.0):.3g} s: e = 0 must be the zero-pull point")
        if not self.slope(0.0) > 0:
            raise ValueError("P'(0) is not positive: e = 0 is not the stable zero")

    MAX_ZEROS = 2      # stable zeros a period: a switch's two, half a period apart

    @staticmethod
    def fold(arrival_s, shift_s, period: float = T0) -> tuple[np.ndarray, np.ndarray]:
        """A scan folded by half a period: each sample (arrival, shift) and its copy half a period
        on, the arrivals in [0, period).

        Why: a switch across the tank pulls its differential voltage toward zero alike at either of
        its zero crossings. The switch, its driver's gate coupling, the well ties, the core and the
        bank are differential and symmetric (outp and outn trade places half a period on); only the
        loads break the symmetry, slightly. So the pull at arrival a is the pull at a + T_0/2, and
        every sample counts for both halves: the coarse run's odd count of pulses falls on twice as
        many phases, and the dense run at one zero resolves the other too. The model bench's scans
        with a dense run and a fit at each zero read the two zeros' slopes alike to within 0.011
        (3 %, about the scan's own resolution of the slope) and the ends of their pull ranges to
        within 2.6 ps, at three corners (docs/model.md, "The fold").

        Why copies rather than arrivals modulo T_0/2 on a curve of period T_0/2: the model's curve
        stays a function over the whole tank period, with its two stable zeros where the tank and
        the divider's polarity select see them (stable_zeros, lock_point near either zero), and
        nothing downstream changes."""
        a = _array("arrivals", arrival_s)
        s = _array("shifts", shift_s, a.size)
        a = a % period
        return np.concatenate((a, (a + period / 2) % period)), np.concatenate((s, s))

    @staticmethod
    def chord_zeros(arrival_s, shift_s, period: float = T0) -> list[tuple[float, float]]:
        """Every rising zero of a scan between its samples, in arrival order: (arrival, slope), the
        arrival in [0, period) where the straight line between two neighbouring samples (over the
        period's end too) rises through zero, and that chord's slope. The scan as given (chord_zero
        folds it first)."""
        a = _array("arrivals", arrival_s)
        s = _array("shifts", shift_s, a.size)
        order = np.argsort(a % period)
        a, s = a[order] % period, s[order]
        found = []
        for k in range(a.size):
            k1 = (k + 1) % a.size
            a1 = a[k1] + (period if k1 == 0 else 0.0)
            if s[k] < 0 <= s[k1] and a1 > a[k]:
                slope = (s[k1] - s[k]) / (a1 - a[k])
                found.append(((a[k] - s[k] / slope) % period, slope))
        return sorted(found)

    @classmethod
    def chord_zero(cls, arrival_s, shift_s, period: float = T0) -> tuple[float, float]:
        """(a0, slope) of the pol = 0 zero of a scan folded by half a period (fold), between its
        samples: the folded scan's rising zeros (chord_zeros) come in pairs half a period apart with
        one slope; of them, the one whose arrival lies nearest the tank's rising zero crossing
        (arrival 0, modulo the period). NoLock if the shift never rises through zero; ValueError if
        the folded scan does so more than MAX_ZEROS times a period (more than once a half period: a
        garbled scan, noise or mismatched counts, or a curve that is not a switch's)."""
        zeros = cls.chord_zeros(*cls.fold(arrival_s, shift_s, period), period)
        if not zeros:
            raise NoLock("the scan's shift never rises through zero: no stable point")
        if len(zeros) > cls.MAX_ZEROS:
            raise ValueError(f"the scan folded by half a period rises through zero {len(zeros)} times a "
                             "period (at " + ", ".join(f"{z * 1e12:.1f}" for z, _ in zeros)
                             + f" ps): more than {cls.MAX_ZEROS} stable zeros, a garbled scan")
        return min(zeros, key=lambda z: (abs(wrap(z[0], period)), -z[1]))

    @classmethod
    def fit_window(cls, arrival_s, shift_s, period: float, half_s: float, degree: int = FIT_DEGREE) -> dict:
        """The acceptance rule of the local fit at the pol = 0 zero (from_scan applies it; the scan
        in onilck/measure/pull.py tests it before it adds samples): the folded scan's chord zero a0
        (chord_zero), every sample's phase from it folded to within a quarter period (x_s: a sample
        near the other zero counts at this one), those within half_s of it (near), and how many lie
        before and after it. The fit needs degree + 3 of them, at least two on each side (ok);
        message says what is short."""
        a = _array("arrivals", arrival_s)
        s = _array("shifts", shift_s, a.size)
        half = _finite("the fit's half-width", half_s)
        if not 0 < half < period / 4 or int(degree) != degree or not 1 <= degree <= 5:
            raise ValueError(f"a fit over +-{half:g} s of degree {degree} is not a local fit")
        a0, _ = cls.chord_zero(a, s, period)
        x = wrap_array(a - a0, period / 2)
        near = np.abs(x) <= half
        before, after = int((x[near] < 0).sum()), int((x[near] > 0).sum())
        need = int(degree) + 3
        ok = bool(near.sum() >= need and before >= 2 and after >= 2)
        message = (f"{int(near.sum())} scan samples within {half * 1e12:.0f} ps of the zero ({before} before, "
                   f"{after} after it); the fit needs {need}, two on each side")
        return {"a0_s": float(a0), "x_s": x, "near": near, "before": before, "after": after, "need": need,
                "ok": ok, "message": message}

    @classmethod
    def from_scan(cls, arrival_s, shift_s, period: float = T0, fit_half_s: float | None = None,
                  degree: int = FIT_DEGREE) -> "PullCurve":
        """From a scan of single pulses on the free tank: arrival_s, the pulse centre's time after a
        rising zero crossing of the tank; shift_s, how much the pulse delayed the tank's later edges
        (positive = delayed). A tank that is e early sees its pulse e later in its cycle, so
        P(e) = shift(a0 + e), where a0 is the arrival at which the shift rises through zero: the
        pol = 0 zero, of the stable zeros the one nearest the tank's rising zero crossing
        (chord_zero). The scan is folded by half a period (fold): the curve is a folded one, each
        sample standing at its phase and half a period on, so the other stable zero lies at exactly
        e = -T_0/2 with the same curve about it.

        Without fit_half_s, a0 is where the chord between the two folded samples around it crosses
        zero, and the curve is the folded samples, linearly interpolated.

        With fit_half_s (the product's measurement, onilck/measure/pull.py), the samples within fit_half_s
        of the pol = 0 chord's zero after folding (fit_window) are replaced by a least-squares
        polynomial of `degree` through them: a0 is the polynomial's rising root there, and P and P'
        within the fitted samples' span come from the polynomial (self.fit, at both zeros; tabulated
        every FIT_STEP_S in the samples too). The lock point, the slope there and the model's
        small-signal step then follow a smooth curve through the scan's dense samples near the zero,
        not a chord between two of them, so that they do not move with where the samples fell. Why
        a local polynomial rather than a periodic (Fourier) fit over the whole period: the
        large-signal curve is not sinusoidal (the pulse's on-time, the amplitude moving), so a few
        harmonics would smear the region near the zero with the curve's far features, while a cubic
        over a few tens of ps follows the curve there and leaves the far part, which relock uses, as
        measured (linearly interpolated). The fit needs degree + 3 samples within fit_half_s, at
        least two on each side of the zero; fewer raise ValueError (a chord is not taken in its
        place)."""
        a = _array("arrivals", arrival_s)
        s = _array("shifts", shift_s, a.size)
        if fit_half_s is None:
            a0, _ = cls.chord_zero(a, s, period)
            x = wrap_array(a - a0, period / 2)
            away = np.abs(x) > 1e-15            # the zero itself goes in exactly, so that P(0) = 0
            curve = cls._folded(np.append(x[away], 0.0), np.append(s[away], 0.0), period)
            curve.arrival0_s = a0
            return curve
        window = cls.fit_window(a, s, period, fit_half_s, degree)
        if not window["ok"]:
            raise ValueError(window["message"])
        a0, near = window["a0_s"], window["near"]
        x = window["x_s"]
        xs, ss = x[near] / PS, s[near] / PS              # picoseconds: a well-conditioned fit
        poly = np.polynomial.Polynomial.fit(xs, ss, int(degree)).convert()
        lo, hi = float(xs.min()), float(xs.max())
        roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-9 and lo <= r.real <= hi
                 and poly.deriv()(r.real) > 0]
        if not roots:
            raise NoLock("the fit near the scan's zero has no rising root within its samples")
        r = min(roots, key=abs)                          # the root nearest the chord's zero
        q = poly(np.polynomial.Polynomial([r, 1.0]))     # the fit in e (ps) about the new zero
        q = np.polynomial.Polynomial(np.append(0.0, q.coef[1:]))   # P(0) = 0 exactly
        lo, hi = lo - r, hi - r
        a0 = (a0 + r * PS) % period
        e_all = wrap_array(a - a0, period / 2) / PS
        outside = ~near                                  # the samples the fit did not take stand
        grid = np.unique(np.concatenate((np.arange(0.0, lo, -FIT_STEP_S / PS), np.arange(0.0, hi, FIT_STEP_S / PS),
                                         [lo, hi])))
        curve = cls._folded(np.concatenate((e_all[outside], grid)) * PS,
                            np.concatenate((s[outside] / PS, q(grid))) * PS, period)
        curve._set_fit(q.coef.tolist(), lo, hi)
        curve.arrival0_s = a0
        if not curve.slope(0.0) > 0:
            raise ValueError("the fit's slope at its zero is not positive")
        return curve

    @classmethod
    def from_kick_scan(cls, arrival_s, shift_s, period: float = T0, fit_half_s: float | None = None,
                       degree: int = FIT_DEGREE) -> "PullCurve":
        """The kick's curve from a scan of single kick pulses on the free tank (arrival_s after a
        rising zero crossing, shift_s the later edges' delay), not folded: a current kick pulls the
        tank's node one way whatever the sign of its differential voltage, so its pull repeats once a
        tank period and has one stable zero. The curve is about that zero (P(x) = shift(a0 + x), a0
        the arrival at which the scan rises through zero, arrival0_s); Params.kick_zero_s places it
        in the switch's phase. With fit_half_s, the samples within fit_half_s of the chord's zero
        are replaced by a least-squares polynomial of `degree` (degree + 3 of them, two on each
        side), as from_scan does at the switch's zero. ValueError for a scan that rises through zero
        more than once a period (two stable zeros: not a kick), NoLock for one that never does."""
        a = _array("arrivals", arrival_s)
        s = _array("shifts", shift_s, a.size)
        zeros = cls.chord_zeros(a, s, period)
        if not zeros:
            raise NoLock("the kick's scan never rises through zero: no stable point")
        if len(zeros) > 1:
            raise ValueError(f"the kick's scan rises through zero {len(zeros)} times a period (at "
                             + ", ".join(f"{z * 1e12:.1f}" for z, _ in zeros) + " ps): not one stable zero")
        a0 = zeros[0][0]
        x = wrap_array(a - a0, period)
        if fit_half_s is None:
            away = np.abs(x) > 1e-15
            curve = cls(np.append(x[away], 0.0), np.append(s[away], 0.0), period)
            curve.arrival0_s = a0
            return curve
        half = _finite("the fit's half-width", fit_half_s)
        if not 0 < half < period / 4:
            raise ValueError(f"a fit over +-{half:g} s is not a local fit")
        near = np.abs(x) <= half
        before, after = int((x[near] < 0).sum()), int((x[near] > 0).sum())
        if near.sum() < int(degree) + 3 or before < 2 or after < 2:
            raise ValueError(f"{int(near.sum())} kick scan samples within {half * 1e12:.0f} ps of its zero "
                             f"({before} before, {after} after it); the fit needs {int(degree) + 3}, two on each side")
        xs, ss = x[near] / PS, s[near] / PS
        poly = np.polynomial.Polynomial.fit(xs, ss, int(degree)).convert()
        lo, hi = float(xs.min()), float(xs.max())
        roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-9 and lo <= r.real <= hi
                 and poly.deriv()(r.real) > 0]
        if not roots:
            raise NoLock("the fit near the kick scan's zero has no rising root within its samples")
        r = min(roots, key=abs)
        q = poly(np.polynomial.Polynomial([r, 1.0]))
        q = np.polynomial.Polynomial(np.append(0.0, q.coef[1:]))
        lo, hi = lo - r, hi - r
        a0 = (a0 + r * PS) % period
        e_all = wrap_array(a - a0, period) / PS
        grid = np.unique(np.concatenate((np.arange(0.0, lo, -FIT_STEP_S / PS), np.arange(0.0, hi, FIT_STEP_S / PS),
                                         [lo, hi])))
        e_k = np.concatenate((e_all[~near], grid))
        p_k = np.concatenate((s[~near] / PS, q(grid)))
        order = np.argsort(e_k)
        e_k, p_k = e_k[order], p_k[order]
        keep = np.concatenate(([True], np.diff(e_k) > 1e-9))
        curve = cls(e_k[keep] * PS, p_k[keep] * PS, period)
        curve._set_fit(q.coef.tolist(), lo, hi)
        curve.arrival0_s = a0
        if not curve.slope(0.0) > 0:
            raise ValueError("the kick fit's slope at its zero is not positive")
        return curve

    @classmethod
    def _folded(cls, e_s, p_s, period: float) -> "PullCurve":
        """A folded curve from samples of half a period (e = 0 the zero): each phase folded to within
        a quarter period of e = 0, samples closer than FOLD_MERGE_S merged into their mean (a sample
        and one half a period from it, measured twice), the pull at e = 0 exactly 0, and each sample
        with its copy half a period on."""
        x = wrap_array(e_s, period / 2)
        p = np.asarray(p_s, dtype=float)
        order = np.argsort(x)
        x, p = x[order], p[order]
        group = np.concatenate(([0], np.cumsum(np.diff(x) > FOLD_MERGE_S)))
        if group[-1] + 1 < x.size:
            x = np.array([x[group == g].mean() for g in range(group[-1] + 1)])
            p = np.array([p[group == g].mean() for g in range(group[-1] + 1)])
        p[x == 0.0] = 0.0
        return cls(np.concatenate((x, wrap_array(x + period / 2, period))), np.concatenate((p, p)), period,
                   folded=True)

    def _set_fit(self, coef_ps, lo_ps: float, hi_ps: float) -> None:
        coef = _array("the fit's coefficients", coef_ps)
        lo, hi = _finite("the fit's lower end", lo_ps), _finite("the fit's upper end", hi_ps)
        if not lo < 0 < hi or coef.size < 2 or abs(coef[0]) > 1e-9:
            raise ValueError("a pull curve's fit must span its zero, with P(0) = 0")
        if self.folded and not -self.period / 4 < lo * PS and hi * PS < self.period / 4:
            raise ValueError("a folded pull curve's fit must lie within a quarter period of its zero")
        self.fit = {"coef_ps": coef.tolist(), "lo_ps": lo, "hi_ps": hi}
        self._poly = np.polynomial.Polynomial(coef)
        self._dpoly = self._poly.deriv()
        self._coef = coef.tolist()

    def _twin(self, x: float) -> float:
        """On a folded curve, the phase half a period from x when that lies nearer e = 0 (x itself
        within a quarter period of it): where the curve's fit and its branch about e = 0 stand for
        x's. x itself on a curve that is not folded."""
        return wrap(x, self.period / 2) if self.folded else x

    def _fit_phase(self, x: float) -> float | None:
        """The phase (s) at which the fit gives P(x), x wrapped into the period: x, or its twin on a
        folded curve; None outside the fit's span."""
        if self.fit is None:
            return None
        u = self._twin(x)
        return u if self.fit["lo_ps"] <= u / PS <= self.fit["hi_ps"] else None

    def _in_fit(self, x: float) -> bool:
        return self._fit_phase(x) is not None

    def __call__(self, e: float) -> float:
        x = wrap(float(e), self.period)
        u = self._fit_phase(x)
        if u is not None:
            # the fit's polynomial in e (ps) by Horner's rule, as numpy's Polynomial evaluates it
            # (its default domain and window map the argument to itself)
            u, v = u / PS, 0.0
            for c in reversed(self._coef):
                v = c + v * u
            return v * PS
        return _interp(x % self.period, self._xp, self._fp)   # np.interp(x, e, p, period=period)

    def slope(self, e: float) -> float:
        """dP/de at e: the fit's derivative within its span, else from the two samples around e."""
        x = wrap(float(e), self.period)
        u = self._fit_phase(x)
        if u is not None:
            return float(self._dpoly(u / PS))
        ee = np.concatenate((self.e - self.period, self.e, self.e + self.period))
        pp = np.concatenate((self.p, self.p, self.p))
        k = int(np.searchsorted(ee, x, side="right")) - 1
        return float((pp[k + 1] - pp[k]) / (ee[k + 1] - ee[k]))

    def stable_zeros(self) -> list[float]:
        """The phases in [-T_0/2, T_0/2) where P rises through zero, increasing; e = 0 among them.
        Each is bracketed by two neighbouring samples (P below zero at the first, at or above it at
        the second) and found by bisection on P as the model evaluates it (the fit within its span).
        On a folded curve, those within a quarter period of e = 0 and each one's copy half a period
        on (e = 0 and exactly -T_0/2 for a switch)."""
        e, p, period = self.e, self.p, self.period
        n = e.size
        zeros = []
        for k in range(n):
            k1, k2 = (k + 1) % n, (k + 2) % n
            if not (p[k] < 0 <= p[k1]) or (p[k1] == 0 and not p[k2] > 0):
                continue
            x0 = float(e[k])
            x1 = float(e[k1]) + (period if k1 == 0 else 0.0)
            z = x1 if p[k1] == 0 else _bisect(lambda x: self(x) >= 0, x0, x1, 80)
            z = wrap(z, period)
            zeros.append(0.0 if abs(z) < 1e-14 else z)
        if not any(z == 0.0 for z in zeros):       # P(0) = 0 within the constructor's tolerance
            zeros.append(0.0)
        if self.folded:
            zeros = [z for z in zeros if -period / 4 <= z < period / 4]
            zeros += [wrap(z + period / 2, period) for z in zeros]
        return sorted(set(zeros))

    def nearest_zero(self, e: float) -> float:
        """The stable zero nearest the phase e (over the period's end too)."""
        x = _finite("phase", e)
        return min(self.stable_zeros(), key=lambda z: abs(wrap(x - z, self.period)))

    def stable_branch(self, near: float = 0.0) -> tuple[float, float]:
        """(e_low, e_high): the phases of the least and the largest pull around the stable zero
        nearest `near` (default the pol = 0 zero at e = 0), between which P rises through that zero;
        a lock point exists there for every drift between P(e_low) and P(e_high). e_low < zero <
        e_high, unwrapped about the zero (a branch about a zero near T_0/2 may pass T_0/2). On a
        folded curve, the branch about the zero's twin nearest e = 0 (_twin), moved to the zero."""
        z = self.nearest_zero(near)
        shift = z - self._twin(z)                  # 0, or -+T_0/2 for a folded curve's other zero
        grid = (z - shift) + np.linspace(-self.period / 2, self.period / 2, 2001)
        p = np.array([self(x) for x in grid])
        k0 = 1000                                  # the zero itself
        lo = k0
        while lo > 0 and p[lo - 1] < p[lo]:
            lo -= 1
        hi = k0
        while hi < grid.size - 1 and p[hi + 1] > p[hi]:
            hi += 1
        return float(grid[lo]) + shift, float(grid[hi]) + shift

    def pull_range(self, near: float = 0.0) -> tuple[float, float]:
        """(least, largest) pull on the branch about the stable zero nearest `near` (stable_branch);
        on a folded curve, its twin's nearest e = 0: one range for both zeros."""
        lo, hi = self.stable_branch(self._twin(self.nearest_zero(near)))
        return self(lo), self(hi)

    def lock_point(self, d: float, near: float = 0.0) -> float:
        """e_ss with P(e_ss) = d on the stable branch around the zero nearest `near` (default the
        pol = 0 zero), by bisection, within [-T_0/2, T_0/2); NoLock outside that branch's pull range.
        On a folded curve the other zero's lock point is the pol = 0 zero's moved by half a period."""
        z = self.nearest_zero(near)
        shift = z - self._twin(z)
        lo, hi = self.stable_branch(z - shift)
        plo, phi = self(lo), self(hi)
        if not plo <= d <= phi:
            raise NoLock(f"drift {d * 1e12:.3g} ps a cycle is outside the pull range "
                         f"{plo * 1e12:.3g} to {phi * 1e12:.3g} ps")
        x = _bisect(lambda x: self(x) >= d, lo, hi, 80) + shift
        return x if -self.period / 2 <= x < self.period / 2 else wrap(x, self.period)

    def settled_phase(self, e_s) -> dict:
        """Where a train of phases e_s (the phases the pulses met, wrapped) sits against the stable
        zeros: the zero nearest their circular mean (zero_s), their mean offset from it (offset_s,
        each phase wrapped about the zero first, so that a lock near T_0/2 is not split across the
        wrap), and the phase itself (e_s = zero_s + offset_s, wrapped)."""
        e = _array("settled phases", e_s)
        angle = np.angle(np.mean(np.exp(2j * np.pi * e / self.period)))
        z = self.nearest_zero(float(angle * self.period / (2 * np.pi)))
        offset = float(np.mean(wrap_array(e - z, self.period)))
        return {"zero_s": z, "offset_s": offset, "e_s": wrap(z + offset, self.period)}

    def to_dict(self) -> dict:
        d = {"e_s": self.e.tolist(), "p_s": self.p.tolist(), "period_s": self.period}
        if self.folded:
            d["folded"] = True
        if hasattr(self, "arrival0_s"):      # the zero-pull arrival of a measured scan
            d["arrival0_s"] = float(self.arrival0_s)
        if self.fit is not None:
            d["fit"] = dict(self.fit)
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "PullCurve":
        curve = cls(d["e_s"], d["p_s"], d.get("period_s", T0), d.get("folded", False))
        if "arrival0_s" in d:
            curve.arrival0_s = float(d["arrival0_s"])
        if d.get("fit") is not None:
            fit = d["fit"]
            if not isinstance(fit, dict) or any(k not in fit for k in ("coef_ps", "lo_ps", "hi_ps")):
                raise ValueError("a pull curve's fit needs coef_ps, lo_ps and hi_ps")
            curve._set_fit(fit["coef_ps"], fit["lo_ps"], fit["hi_ps"])
        return curve


def wrap_array(x, period: float) -> np.ndarray:
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


# ---------------------------------------------------------------------------------------------
# The frequency law
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CapLaw:
    """f_free(bank, dac) = scale / (2 pi sqrt(L C)), C = c_fixed + sum of the on bits' c_bits +
    c_var(dac), with c_var interpolated over dac_codes (the varactor's differential capacitance as
    the DAC sets vtune). scale absorbs what the small-signal capacitances miss at the tank's swing;
    it is calibrated against transient frequencies."""
    l_h: float
    c_fixed_f: float
    c_bits_f: tuple          # six values, bank0 .. bank5
    dac_codes: tuple         # increasing DAC codes of the varactor table
    c_var_f: tuple           # the varactor's capacitance at those codes
    scale: float = 1.0

    def __post_init__(self):
        _finite("l_h", self.l_h)
        _finite("c_fixed_f", self.c_fixed_f)
        _finite("scale", self.scale)
        bits = _array("c_bits_f", self.c_bits_f, 6)
        codes = _array("dac_codes", self.dac_codes)
        _array("c_var_f", self.c_var_f, codes.size)
        if self.l_h <= 0 or self.scale <= 0 or (bits < 0).any():
            raise ValueError("L, scale and the bank's capacitances must be positive")
        if codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise ValueError("dac_codes must increase, with at least two codes")
        # the tables capacitance() reads every reference cycle, as plain floats: the fixed part
        # plus the on bits' capacitances for each bank code, and the varactor's table
        banks = tuple(self.c_fixed_f + sum(self.c_bits_f[k] for k in range(6) if (bank >> k) & 1)
                      for bank in range(64))
        object.__setattr__(self, "_c_bank", banks)
        object.__setattr__(self, "_codes", codes.tolist())
        object.__setattr__(self, "_c_var", _array("c_var_f", self.c_var_f).tolist())

    def capacitance(self, bank: int, dac: float) -> float:
        """C = c_fixed + the on bits' c_bits (self._c_bank[bank]) + c_var(dac), c_var interpolated
        over dac_codes (np.interp's arithmetic, _interp)."""
        bank = int(bank)
        if not 0 <= bank < 64:
            raise ValueError(f"bank code {bank} outside 0..63")
        c = self._c_bank[bank]
        return c + _interp(float(dac), self._codes, self._c_var)

    def f_hz(self, bank: int, dac: float) -> float:
        return self.scale / (2 * math.pi * math.sqrt(self.l_h * self.capacitance(bank, dac)))

    def gain_hz_per_lsb(self, bank: int, dac: float) -> float:
        """df/d(code) at (bank, dac), over one LSB centred on dac (clipped to the table)."""
        lo = max(float(dac) - 0.5, self.dac_codes[0])
        hi = min(float(dac) + 0.5, self.dac_codes[-1])
        return (self.f_hz(bank, hi) - self.f_hz(bank, lo)) / (hi - lo)

    def to_dict(self) -> dict:
        return {k: (list(v) if isinstance(v, tuple) else v) for k, v in dataclasses.asdict(self).items()}

    @classmethod
    def from_dict(cls, d: dict) -> "CapLaw":
        return cls(d["l_h"], d["c_fixed_f"], tuple(d["c_bits_f"]), tuple(d["dac_codes"]),
                   tuple(d["c_var_f"]), d.get("scale", 1.0))


# ---------------------------------------------------------------------------------------------
# The parameters and the oscillator
# ---------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Params:
    """Everything the model knows of the blocks at one corner, each measured there."""
    law: CapLaw
    pull: PullCurve
    z0_s: float            # the detector's zero at trim code ZMID: div's advance at which bb flips
    ztrim_step_s: float    # how far one trim code moves refd (later for a higher code)
    det_sigma_s: float     # the detector's rms input timing noise, s
    walk_s: float          # rms random walk of the tank's phase over one reference cycle, s
    dac_tau_s: float       # the DAC output filter's time constant, s
    corner: str = ""
    # The kick (inj_pair's pulsed tail): its pull curve about its own stable zero (kick(x) with x the
    # phase from that zero; P(0) = 0, P'(0) > 0, one stable zero a period), and where that zero lies
    # in the switch's phase e (kick_zero_s: at the pol = 1 zero, -T_0/2, when the kick's pulse is
    # placed for it). None: a model of the switch alone.
    kick: PullCurve | None = None
    kick_zero_s: float = -T0 / 2

    def __post_init__(self):
        for name in ("z0_s", "ztrim_step_s", "det_sigma_s", "walk_s", "dac_tau_s", "kick_zero_s"):
            _finite(name, getattr(self, name))
        if self.ztrim_step_s <= 0 or self.det_sigma_s < 0 or self.walk_s < 0 or self.dac_tau_s < 0:
            raise ValueError("the trim step must be positive; noise and the DAC's time constant not negative")
        if self.kick is not None and (not isinstance(self.kick, PullCurve) or self.kick.folded):
            raise ValueError("the kick's pull curve must be an unfolded PullCurve (one stable zero a period)")

    def kick_pull(self, e: float) -> float:
        """The kick's pull at the switch's phase e: kick(e - kick_zero_s). ValueError without a kick."""
        if self.kick is None:
            raise ValueError("these parameters have no kick (inj_pair): the logic asked for it")
        return self.kick(e - self.kick_zero_s)

    def zero_s(self, code: int) -> float:
        if not 0 <= int(code) < 32:
            raise ValueError(f"trim code {code} outside 0..31")
        return self.z0_s - (int(code) - ZMID) * self.ztrim_step_s

    def drift_s(self, f_free: float) -> float:
        """d: the advance that a tank free-running at f_free gains on the reference in one cycle."""
        return N / F0 - N / f_free

    def to_dict(self) -> dict:
        d = {"law": self.law.to_dict(), "pull": self.pull.to_dict(), "z0_s": self.z0_s,
             "ztrim_step_s": self.ztrim_step_s, "det_sigma_s": self.det_sigma_s,
             "walk_s": self.walk_s, "dac_tau_s": self.dac_tau_s, "corner": self.corner}
        if self.kick is not None:
            d["kick"] = self.kick.to_dict()
            d["kick_zero_s"] = self.kick_zero_s
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "Params":
        missing = [k for k in ("law", "pull", "z0_s", "ztrim_step_s", "det_sigma_s", "walk_s",
                               "dac_tau_s") if k not in d]
        if missing:
            raise ValueError(f"model parameters missing: {missing}")
        kick = PullCurve.from_dict(d["kick"]) if d.get("kick") is not None else None
        return cls(CapLaw.from_dict(d["law"]), PullCurve.from_dict(d["pull"]), d["z0_s"],
                   d["ztrim_step_s"], d["det_sigma_s"], d["walk_s"], d["dac_tau_s"], d.get("corner", ""),
                   kick, d.get("kick_zero_s", -T0 / 2))


class Oscillator:
    """The pulled oscillator at one corner, stepped once a reference cycle."""

    def __init__(self, params: Params, bank: int, dac: float, theta_s: float = 0.0, seed: int = 1):
        self.p = params
        self.bank = int(bank)
        self.dac_eff = float(dac)     # the code as the varactor sees it, through the DAC's filter
        self.theta = float(theta_s)
        self.k_div = 0
        self.pol = 0                  # the divider clock's polarity select (the logic drives it)
        self.rng = np.random.default_rng(seed)

    @property
    def f_free(self) -> float:
        return self.p.law.f_hz(self.bank, self.dac_eff)

    @property
    def e(self) -> float:
        """The phase error the next pulse sees."""
        return wrap(self.theta, T0)

    def div_advance(self) -> float:
        """div's edge advance over its designed position, within half a reference cycle; with
        pol = 1 div counts the edges half a tank period from those of pol = 0."""
        return wrap(self.theta - (self.k_div + 0.5 * self.pol) * T0, T_REF)

    def bb(self, ztrim: int) -> int:
        """The detector's decision: 1 when div is early against the zero."""
        noise = self.rng.normal(0.0, self.p.det_sigma_s) if self.p.det_sigma_s > 0 else 0.0
        return int(self.div_advance() + noise > self.p.zero_s(ztrim))

    def align_divider(self) -> None:
        """The divider's reset released with the tank locked: div counts from the nearest slot of
        the edges that the polarity select passes."""
        self.k_div = int(round(self.theta / T0 - 0.5 * self.pol))

    def step(self, inj: bool, bank: int, dac: int, ref: bool = True, kick: bool = False) -> None:
        """One reference cycle: the pulse (if injection is on and the reference is there) pulls,
        the switch's (inj) or the kick's (kick; never both: the logic enables one), then the tank
        drifts at its free-running frequency for the codes now applied."""
        if inj and kick:
            raise ValueError("the switch and the kick both on: the model holds one injection a cycle")
        if inj and ref:
            self.theta -= self.p.pull(self.e)
        elif kick and ref:
            self.theta -= self.p.kick_pull(self.e)
        self.bank = int(bank)
        a = 1.0 - math.exp(-T_REF / self.p.dac_tau_s) if self.p.dac_tau_s > 0 else 1.0
        self.dac_eff += a * (float(dac) - self.dac_eff)
        self.theta += self.p.drift_s(self.f_free)
        if self.p.walk_s > 0:
            self.theta += self.rng.normal(0.0, self.p.walk_s)

    def shift_reference(self, phase_s: float) -> None:
        """The reference comes back phase_s later than the old one would have: the tank advances the
        new reference by phase_s more."""
        self.theta += float(phase_s)


# ---------------------------------------------------------------------------------------------
# Transfer functions and figures
# ---------------------------------------------------------------------------------------------

def h_ref(f, beta: float) -> np.ndarray:
    """H(z) = beta / (1 - (1 - beta) z^-1) at z = exp(j 2 pi f T_ref)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * T_REF)
    return beta / (1 - (1 - beta) / z)


def bandwidth_hz(beta: float) -> float:
    """-3 dB frequency of H, exact: cos(2 pi f T_ref) = 1 - beta^2 / (2 (1 - beta))."""
    beta = _finite("beta", beta)
    c = 1 - beta ** 2 / (2 * (1 - beta)) if beta < 1 else -math.inf
    if not 0 < beta or c < -1:
        raise ValueError(f"beta = {beta:.4g}: H has no -3 dB point below f_ref/2 (0 < beta <= 0.828)")
    return math.acos(c) / (2 * math.pi * T_REF)


def bandwidth_from_step(response, f_max: float = F_REF / 2, settle_tol: float = 0.02) -> float:
    """-3 dB frequency of a discrete transfer function from its unit-step response y[n] (n = 0, 1, ..;
    the step applied at n = 0, y settling to 1: the mean of its last tenth within settle_tol of 1):
    h[n] = y[n] - y[n-1], |H(f)| from its DTFT, and the first frequency where |H| falls to
    1/sqrt(2), found on a logarithmic grid from f_max / 1e5 to f_max and then by bisection."""
    y = _array("step response", response)
    if y.size < 8:
        raise ValueError("a step response needs at least 8 cycles")
    settled = float(np.mean(y[-max(y.size // 10, 4):]))
    if not abs(settled - 1) <= settle_tol:
        raise ValueError(f"the step response settles at {settled:.4g}, not within {settle_tol:.0%} of 1")
    h = np.diff(np.concatenate(([0.0], y)))
    n = np.arange(h.size)

    def mag(f):
        return abs(np.sum(h * np.exp(-2j * np.pi * f * T_REF * n)))

    target = 1 / math.sqrt(2)
    grid = np.geomspace(f_max * 1e-5, f_max, 600)
    below = np.flatnonzero(np.array([mag(f) for f in grid]) < target)
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to f_max")
    if below[0] == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency of the search")
    return _bisect(lambda f: mag(f) < target, grid[below[0] - 1], grid[below[0]], 60)


def step_response(params: Params, bank: int, dac: float, cycles: int = 400, step_s: float = 1e-12,
                  settle: int = 300, near: float = 0.0) -> np.ndarray:
    """The model's output phase after a small step of the reference phase: lock (no noise) at the
    codes on the branch of the stable zero nearest `near` (default the pol = 0 zero), then move the
    reference by step_s; returns the tank's phase change over the step, per cycle, normalised to 1."""
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    e_ss = quiet.pull.lock_point(quiet.drift_s(quiet.law.f_hz(bank, dac)), near=near)
    osc = Oscillator(quiet, bank, dac, theta_s=e_ss)
    for _ in range(settle):
        osc.step(True, bank, dac)
    before = osc.theta
    osc.shift_reference(step_s)         # the reference later by step_s: the tank now step_s too early
    out = []
    for _ in range(cycles):
        osc.step(True, bank, dac)
        out.append((step_s - (osc.theta - before)) / step_s)   # how far the tank has followed
    return np.asarray(out)


def jitter(beta: float, f, l_pulse, l_osc, l_buf, l_ref_dbc: float = L_REF_DBC,
           band: tuple[float, float] = JITTER_BAND) -> dict:
    """Integrated jitter (s rms) of L_out over band, with each term's share. f: increasing offsets
    (Hz) covering band; l_pulse, l_osc, l_buf: one-sided densities (rad^2/Hz) on f."""
    f = _array("offset frequencies", f)
    if np.any(np.diff(f) <= 0) or f[0] > band[0] or f[-1] < band[1]:
        raise ValueError(f"the frequency grid must increase and cover {band[0]:g} to {band[1]:g} Hz")
    terms_in = {"pulse": l_pulse, "osc": l_osc, "buf": l_buf}
    dens = {k: _array(f"L_{k}", v, f.size) for k, v in terms_in.items()}
    if any((v < 0).any() for v in dens.values()):
        raise ValueError("a noise density is negative")
    h2 = np.abs(h_ref(f, beta)) ** 2
    l_ref = 10 ** (l_ref_dbc / 10)
    terms = {"ref": h2 * N ** 2 * l_ref, "pulse": h2 * dens["pulse"],
             "osc": np.abs(1 - h_ref(f, beta)) ** 2 * dens["osc"], "buf": dens["buf"]}
    inside = (f >= band[0]) & (f <= band[1])
    fi = f[inside]

    def sigma(l):
        li = l[inside]
        return math.sqrt(2 * float(np.sum(0.5 * (li[1:] + li[:-1]) * np.diff(fi)))) / (2 * math.pi * F0)

    result = {f"{k}_s": sigma(v) for k, v in terms.items()}
    result["total_s"] = sigma(sum(terms.values()))
    result["terms"] = terms
    return result
