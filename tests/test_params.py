"""Known answers of the reductions in onilck/params.py (simulator output -> model parameters), and
their failures on missing or garbled input. No simulation is run here."""

import math

import numpy as np
import pytest

from onilck import model as m
from onilck import params as P
from onilck.measure import caps as mcaps
from onilck.measure import common as mcommon
from onilck.measure import detector as mdet
from onilck.measure import divider as mdiv
from onilck.measure import pull as mpull
from onilck.measure import trim as mtrim
from onilck.measure import varactor as mvar
from onilck import raw

T = 500e-12


# ---- capacitances, the coil and the DAC's time constant from admittances ---------------------

def sources_for(y_diff, v_diff=1.0):
    """ngspice's i(V) of the two sources (+v/2 and -v/2) driving a network of differential
    admittance y_diff: the current into the network at p is y*v, at n -y*v; i(V) is minus that."""
    return -y_diff * v_diff, y_diff * v_diff


def test_capacitance_from_a_differential_admittance():
    f = np.array([1.9e9, 2.0e9, 2.1e9])
    c = 1.25e-12
    yp, yn = sources_for(1j * 2 * np.pi * f * c + 1e-3)
    y = mcaps.diff_admittance(yp, yn)
    assert mcaps.capacitance(f, y) == pytest.approx(c, rel=1e-12)
    # a swapped sign of the sources' currents (or of p and n) reads a negative capacitance
    assert (mcaps.capacitance(f, mcaps.diff_admittance(yn, yp)) < 0).all()
    # caps to ground at each node count half differentially
    cg = 0.4e-12
    ip = -(1j * 2 * np.pi * f * cg * 0.5)
    inn = -(1j * 2 * np.pi * f * cg * -0.5)
    assert mcaps.capacitance(f, mcaps.diff_admittance(ip, inn)) == pytest.approx(cg / 2, rel=1e-12)


def test_coil_pi_model_from_two_frequencies():
    l, r, cp = 2.4e-9, 2.742, 15e-15
    f = np.array([1.9e9, 2.0e9, 2.1e9])
    w = 2 * np.pi * f
    y = 1j * w * cp + 1 / (r + 1j * w * l)
    fit = mcaps.coil_fit(f, y)
    assert fit["l_h"] == pytest.approx(l, rel=1e-6)
    assert fit["r_ohm"] == pytest.approx(r, rel=1e-4)
    assert fit["cp_f"] == pytest.approx(cp, rel=1e-4)
    w0 = 2 * np.pi * mcaps.F_CAP
    assert fit["l_eff_h"] == pytest.approx(l + r ** 2 / (w0 ** 2 * l), rel=1e-6)
    # twice the inductance is read as twice, not absorbed in the shunt C
    assert mcaps.coil_fit(f, 1j * w * cp + 1 / (r + 2j * w * l))["l_h"] == pytest.approx(2 * l, rel=1e-5)
    with pytest.raises(P.MeasurementFailed):
        mcaps.coil_fit(f[:1], y[:1])


def test_dac_time_constant_from_its_output_impedance():
    f = np.logspace(5, 10, 101)
    r, tau = 10e3, 35e-9
    z = r / (1 + 2j * np.pi * f * tau)
    assert mcaps.tau_from_impedance(f, z) == pytest.approx(tau, rel=0.01)
    assert mcaps.tau_from_impedance(f, r / (1 + 4j * np.pi * f * tau)) == pytest.approx(2 * tau, rel=0.01)
    with pytest.raises(P.MeasurementFailed):      # never falls by 3 dB: no pole in the sweep
        mcaps.tau_from_impedance(f[:20], z[:20] * 0 + r)
    with pytest.raises(P.MeasurementFailed):
        mcaps.tau_from_impedance(f, np.full(f.size, np.nan))


# ---- delays from crossings ---------------------------------------------------------------------

def test_delays_from_edge_lists():
    starts = np.arange(10) * T + 3e-12
    ends = starts + 247e-12
    assert mcommon.next_after(starts, ends, T) == pytest.approx(np.full(10, 247e-12))
    # an edge list in the wrong order (ends before starts) reads the other delay, not a negative one
    assert mcommon.next_after(ends, starts + T, T) == pytest.approx(np.full(10, T - 247e-12))
    with pytest.raises(P.MeasurementFailed):      # a missing end edge
        mcommon.next_after(starts, ends[:-1], T)
    with pytest.raises(P.MeasurementFailed):      # a delay beyond the limit
        mcommon.next_after(starts, ends + T, T)


def test_divider_delay_walked_back_through_the_divide_by_two():
    clk_fall = np.arange(40) * T + 10e-12
    q_rise = clk_fall[::2] + 98e-12                 # q toggles on every other clk fall
    div_rise = q_rise[[3, 11]] + 515e-12             # div8's delay from q, under a q period
    d = mdiv.divider_delay(clk_fall, q_rise, div_rise, T)
    assert d == pytest.approx(np.full(2, 613e-12))
    with pytest.raises(P.MeasurementFailed):        # div with no q edge before it
        mdiv.divider_delay(clk_fall, q_rise, np.array([0.0]), T)
    with pytest.raises(P.MeasurementFailed):        # q far behind its clk edge
        mdiv.divider_delay(clk_fall[:1], q_rise[5:6], q_rise[5:6] + 1e-12, T)


def test_pulse_centres_after_reference_edges():
    ref = np.array([1e-9, 9e-9])
    up = ref + 257e-12
    down = up + 96e-12
    c, w = mpull.pulse_centres(ref, up, down)
    assert c - ref == pytest.approx(np.full(2, 257e-12 + 48e-12))
    assert w == pytest.approx(np.full(2, 96e-12))
    with pytest.raises(P.MeasurementFailed):        # a missing pulse
        mpull.pulse_centres(ref, up[:1], down[:1])


# ---- the pull scan: arrivals and shifts from two crossing lists --------------------------------

def scan_case(shifts, arrivals, period=T, spacing=10.4):
    """A free tank's crossings and a pulsed copy whose crossings move by each shift at each pulse."""
    free = np.arange(400) * period + 7e-12
    centres = []
    pulsed = free.copy()
    total = 0.0
    for k, (a, s) in enumerate(zip(arrivals, shifts)):
        n0 = 20 + int(k * spacing)
        centre = free[n0] + total + a
        centres.append(centre)
        pulsed[free + total > centre] += s
        total += s
    return free, pulsed, np.array(centres)


def test_pull_scan_recovers_arrivals_and_shifts():
    arrivals = np.array([30e-12, 170e-12, 320e-12, 470e-12])
    shifts = np.array([-20e-12, 35e-12, 12e-12, -60e-12])
    free, pulsed, centres = scan_case(shifts, arrivals)
    a, s, s0 = mpull.pull_scan(free, pulsed, centres, T)
    assert a == pytest.approx(arrivals, abs=1e-15)
    assert s == pytest.approx(shifts, abs=1e-15)
    assert s0 == pytest.approx(0.0, abs=1e-18)
    # a delayed tank reads a positive shift: swapping the runs swaps the sign
    _, s_swapped, _ = mpull.pull_scan(pulsed, free, centres, T)
    assert s_swapped[0] == pytest.approx(-shifts[0], abs=1e-15)
    # twice the shift is read as twice
    _, pulsed2, _ = scan_case(2 * shifts, arrivals)
    assert mpull.pull_scan(free, pulsed2, centres, T)[1][1] == pytest.approx(2 * shifts[1], abs=1e-15)


def test_pull_scan_fails_on_too_few_crossings():
    arrivals = np.array([30e-12, 170e-12])
    free, pulsed, centres = scan_case(np.array([-20e-12, 5e-12]), arrivals)
    with pytest.raises(P.MeasurementFailed):
        mpull.pull_scan(free, pulsed[:25], centres, T)
    with pytest.raises(P.MeasurementFailed):
        mpull.pull_scan(free, pulsed, centres[::-1], T)


def test_scan_to_pull_curve_puts_the_zero_where_the_shift_rises():
    a = np.linspace(0, T, 15, endpoint=False) + 5e-12
    a0 = 490e-12                                    # and 240 ps: 490 is nearest the crossing
    shift = 15e-12 * np.sin(4 * np.pi * (a - a0) / T)
    curve = m.PullCurve.from_scan(a, shift)
    assert curve.arrival0_s == pytest.approx(a0, abs=2e-12)
    assert curve.slope(0.0) == pytest.approx(4 * np.pi * 15e-12 / T, rel=0.05)


# ---- the detector's zero ---------------------------------------------------------------------

def test_detector_zero_from_block_delays():
    # ref to pulse centre 315.7, a0 291.2, h 247.9, buffer 247.5, divider 628.7, refd 1099.7,
    # detector offset 0.18 (ps): 0.18 + 315.7 - 291.2 + 247.9 + 247.5 + 628.7 - 1099.7 = 49.08
    z = P.detector_zero(315.7e-12, 1099.7e-12, 291.2e-12, 247.9e-12, 247.5e-12, 628.7e-12, 0.18e-12)
    assert z == pytest.approx(49.08e-12, abs=1e-15)
    # a later refd moves the zero down by as much; a later divider up
    assert P.detector_zero(315.7e-12, 1109.7e-12, 291.2e-12, 247.9e-12, 247.5e-12, 628.7e-12,
                           0.18e-12) == pytest.approx(39.08e-12, abs=1e-15)
    # the zero is taken within half a tank period (the divider's slot nearest refd)
    z2 = P.detector_zero(315.7e-12, 1099.7e-12, 291.2e-12, 247.9e-12, 247.5e-12, 628.7e-12 + 300e-12,
                         0.18e-12)
    assert z2 == pytest.approx(349.08e-12 - T, abs=1e-15)
    with pytest.raises(P.MeasurementFailed):
        P.detector_zero(float("nan"), 0, 0, 0, 0, 0, 0)


def test_trim_step_and_its_sign():
    d = {0: 1037e-12, 16: 1099.7e-12, 31: 1150.8e-12}
    out = mtrim.trim_step(d)
    assert out["ztrim_step_s"] == pytest.approx((1150.8e-12 - 1037e-12) / 31)
    with pytest.raises(P.MeasurementFailed):      # codes that make refd earlier: a swapped trim
        mtrim.trim_step({0: 1150.8e-12, 16: 1099.7e-12, 31: 1037e-12})
    with pytest.raises(P.MeasurementFailed):      # a middle code far off the line
        mtrim.trim_step({0: 1000e-12, 16: 1200e-12, 31: 1100e-12})


# ---- the bisection's log, the caps deck's output and the law's calibration ---------------------

BISECTION_LOG = """
trial 0 tdl 0 dt -1.0e-12 bb 0
trial 1 tdl 7.5e-11 dt 7.4e-11 bb 1
trial 2 tdl 3.75e-11 dt 3.65e-11 bb 1
trial 3 tdl 1.875e-11 dt 1.78e-11 bb 1
trial 4 tdl 9.375e-12 dt 8.4e-12 bb 1
trial 5 tdl 4.6875e-12 dt 3.7e-12 bb 1
trial 6 tdl 2.34e-12 dt 1.3e-12 bb 1
trial 7 tdl 1.17e-12 dt 0.17e-12 bb 0
offset_signed_ps = 0.735
offset_ps = 0.735
"""


def test_bisection_offset_and_bracket():
    out = mdet.bisection(BISECTION_LOG)
    assert out["offset_s"] == pytest.approx(0.735e-12)
    assert out["bracket_s"] == pytest.approx(1.3e-12 - 0.17e-12)
    assert mdet.bisection(BISECTION_LOG.replace("= 0.735\noffset_ps", "= -0.735\noffset_ps"))["offset_s"] < 0
    with pytest.raises(P.MeasurementFailed):      # no flip point printed
        mdet.bisection(BISECTION_LOG.split("offset_signed_ps")[0])
    with pytest.raises(P.MeasurementFailed):      # one side of the bracket missing
        mdet.bisection("\n".join(l for l in BISECTION_LOG.splitlines() if not l.endswith("bb 0")))
    with pytest.raises(P.MeasurementFailed):      # garbled value
        mdet.bisection(BISECTION_LOG.replace("= 0.735\noffset_ps", "= abc\noffset_ps"))


def flat_caps_plots(states, c_n1, c_var):
    """Fake AC plots of the caps deck: N1 and N2 pure capacitances, N3 a pi-model coil."""
    f = np.array(mcaps.AC_FREQS)
    w = 2 * np.pi * f
    coil = 1j * w * 15e-15 + 1 / (2.742 + 1j * w * 2.4e-9)
    plots = []
    for bank, dac in states:
        vec = {"frequency": f}
        for tag, y in (("1", 1j * w * c_n1(bank)), ("2", 1j * w * c_var(dac)), ("3", coil)):
            vec[f"i(vp{tag})"], vec[f"i(vn{tag})"] = sources_for(y)
        plots.append(raw.Raw(vec, "AC Analysis", "t", "complex", "fake"))
    log = "\n".join(f"state bank {b} dac {d}" for b, d in states)
    ft = np.logspace(5, 10, 101)
    tau = raw.Raw({"frequency": ft, "v(vt4)": 1e4 / (1 + 2j * np.pi * ft * 35e-9)}, "AC", "t", "complex", "fake")
    return plots, log, tau


def test_caps_reduction_gives_the_law():
    states = mcaps.caps_states()
    bits = [37e-15 * 2 ** k for k in range(6)]
    c_n1 = lambda b: 1.4e-12 + sum(bits[k] for k in range(6) if (b >> k) & 1)   # noqa: E731
    c_var = lambda d: 190e-15 - 150e-15 * d / 127                               # noqa: E731
    plots, log, tau = flat_caps_plots(states, c_n1, c_var)
    out = mcaps.reduce_caps(states, plots, log, tau)
    law = out["law"]
    assert law.c_bits_f == pytest.approx(tuple(bits), rel=1e-9)
    assert law.c_fixed_f == pytest.approx(1.4e-12 + 15e-15, rel=1e-5)
    assert law.c_var_f[0] == pytest.approx(190e-15, rel=1e-9)
    assert law.c_var_f[-1] == pytest.approx(40e-15, rel=1e-9)
    assert out["dac_tau_s"] == pytest.approx(35e-9, rel=0.01)
    assert out["bank_additivity"] == pytest.approx(0.0, abs=1e-9)
    c = 1.415e-12 + sum(bits[:1]) + c_var(64)
    assert law.f_hz(1, 64) == pytest.approx(1 / (2 * math.pi * math.sqrt(out["coil"]["l_eff_h"] * c)), rel=1e-6)
    # a plot missing, a state out of order, a vector missing: each fails
    with pytest.raises(P.MeasurementFailed):
        mcaps.reduce_caps(states, plots[:-1], log, tau)
    with pytest.raises(P.MeasurementFailed):
        mcaps.reduce_caps(states[::-1], plots, log, tau)
    broken = plots[:3] + [raw.Raw({"frequency": plots[3]["frequency"]}, "AC", "t", "complex", "fake")] + plots[4:]
    with pytest.raises(raw.RawError):
        mcaps.reduce_caps(states, broken, log, tau)
    # ngspice's stderr notes can land inside an echo's line: the state still counts
    lines = log.splitlines()
    b, d = states[5]
    lines[5] = f"state bank {b}Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
    lines.insert(9, f" dac {d}")
    assert mcaps.reduce_caps(states, plots, "\n".join(lines), tau)["law"].c_bits_f == pytest.approx(tuple(bits), rel=1e-9)
    # a state's echo missing altogether fails
    with pytest.raises(P.MeasurementFailed):
        mcaps.reduce_caps(states, plots, "\n".join(log.splitlines()[1:]), tau)


def test_law_scale_and_its_error_in_both_orders():
    law = m.CapLaw(2.4e-9, 1.4e-12, tuple(37e-15 * 2 ** k for k in range(6)), (0, 127), (190e-15, 40e-15))
    f1, f2 = law.f_hz(32, 64), law.f_hz(0, 64)
    scaled, err = mvar.fit_scale(law, {(32, 64): 1.01 * f1, (0, 64): 1.01 * f2})
    assert scaled.scale == pytest.approx(1.01, rel=1e-12)
    assert max(abs(e) for e in err.values()) < 1e-12
    # unequal errors: the geometric mean, and each point's error of the opposite sign, in either order
    for pts in ({(32, 64): 1.02 * f1, (0, 64): 1.00 * f2}, {(0, 64): 1.00 * f2, (32, 64): 1.02 * f1}):
        scaled, err = mvar.fit_scale(law, pts)
        assert scaled.scale == pytest.approx(math.sqrt(1.02), rel=1e-12)
        assert err["32,64"] < 0 < err["0,64"]
    with pytest.raises(P.MeasurementFailed):
        mvar.fit_scale(law, {(32, 64): f1})
    with pytest.raises(P.MeasurementFailed):
        mvar.fit_scale(law, {(32, 64): f1, (0, 64): float("nan")})


def test_frequency_from_crossings():
    rises = np.arange(30) * 496e-12
    assert mcommon.frequency_from_crossings(rises, 0.0) == pytest.approx(1 / 496e-12)
    with pytest.raises(P.MeasurementFailed):
        mcommon.frequency_from_crossings(rises[:5], 0.0)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(P.MeasurementFailed):
        mvar.reduce_freq(tmp_path / "absent.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\nValues:\n0\t0\n\t1\n")
    with pytest.raises(P.MeasurementFailed):
        mvar.reduce_freq(bad)


# ---- ports: cells that gain ports drop in, unknown ports fail -----------------------------------

def test_ports_by_name():
    text = ".subckt pulse_gen ref inj_en div_rst z4 z3 z2\n+ z1 z0 inj refd div_rstb vdd vss ltr=3.4u wo=1\n.ends"
    ports = mcommon.subckt_ports(text, "pulse_gen")
    assert ports == ["ref", "inj_en", "div_rst", "z4", "z3", "z2", "z1", "z0", "inj", "refd", "div_rstb",
                     "vdd", "vss"]
    zn, src = mcommon.trim_nets(16)
    assert zn["z4"] == "zt16_4" and src[4].endswith("{vdd*1}") and src[0].endswith("{vdd*0}")
    line = mcommon.instance("X1", "div8", ["clk", "div", "vdd", "vss"], {"clk": "q2", "div": "d", "vdd": "vdd",
                                                                   "vss": "0", "rstb": "vdd"})
    assert line == "X1 q2 d vdd 0 div8"
    with pytest.raises(P.MeasurementFailed):
        mcommon.instance("X1", "div8", ["clk", "new_port"], {"clk": "q2"})
    with pytest.raises(P.MeasurementFailed):
        mcommon.subckt_ports(text, "div8")


def test_large_signal_varactor_reproduces_transient_frequencies():
    law = m.CapLaw(2.4e-9, 1.4e-12, (35e-15, 70e-15, 140e-15, 280e-15, 560e-15, 1120e-15),
                   (0, 64, 127), (300e-15, 200e-15, 60e-15))
    # transient frequencies from a different (large-signal) varactor at bank 32
    true = m.CapLaw(2.4e-9, 1.4e-12, law.c_bits_f, (0, 40, 80, 127), (280e-15, 240e-15, 120e-15, 70e-15))
    freqs = {c: true.f_hz(32, c) for c in (0, 40, 80, 127)}
    got, shift = mvar.large_signal_varactor(law, 32, freqs)
    assert shift == 0.0
    for c in (0, 40, 80, 127):
        assert got.f_hz(32, c) == pytest.approx(freqs[c], rel=1e-12)
    assert got.c_var_f[2] == pytest.approx(120e-15, rel=1e-9)
    # the gain follows the large-signal curve, steeper between 40 and 80 than the small-signal one
    assert got.gain_hz_per_lsb(32, 60) == pytest.approx(true.gain_hz_per_lsb(32, 60), rel=1e-6)
    with pytest.raises(P.MeasurementFailed):
        mvar.large_signal_varactor(law, 32, {0: freqs[0], 40: float("nan"), 80: freqs[80]})
    with pytest.raises(P.MeasurementFailed):
        mvar.large_signal_varactor(law, 32, {0: freqs[0], 40: freqs[40]})
    with pytest.raises(P.MeasurementFailed):      # a frequency the fixed capacitance alone cannot reach
        mvar.large_signal_varactor(law, 32, {0: freqs[0], 40: freqs[40], 80: 3.5e9})



def test_the_loop_bench_law_is_the_full_law_where_its_logic_runs():
    """LOOP_VAR_CODES against VAR_CODES on the same transient frequencies: the same frequency to the
    bit from 0 to 108 and the same gain up to 107.5 (the split shift zero in both), not above 108."""
    law = m.CapLaw(2.4e-9, 1.4e-12, (35e-15, 70e-15, 140e-15, 280e-15, 560e-15, 1120e-15),
                   (0, 64, 127), (300e-15, 200e-15, 60e-15))
    true = m.CapLaw(2.4e-9, 1.4e-12, law.c_bits_f, (0, 40, 80, 100, 127), (280e-15, 240e-15, 150e-15, 90e-15, 70e-15))
    full, s_full = mvar.large_signal_varactor(law, 32, {c: true.f_hz(32, c) for c in mvar.VAR_CODES})
    loop, s_loop = mvar.large_signal_varactor(law, 32, {c: true.f_hz(32, c) for c in mvar.LOOP_VAR_CODES})
    assert s_full == s_loop == 0.0
    assert set(mvar.LOOP_VAR_CODES) < set(mvar.VAR_CODES) and 0 in mvar.LOOP_VAR_CODES
    for code in [0, 12.5, 50, 60, 70.25, 78, 80.5, 85.25, 94, 96, 101.75, 107.5, 108]:
        for bank in (27, 32, 36):
            assert loop.f_hz(bank, code) == full.f_hz(bank, code)
            if code <= 107.5:     # the gain over one LSB about the code
                assert loop.gain_hz_per_lsb(bank, code) == full.gain_hz_per_lsb(bank, code)
    assert loop.f_hz(32, 115) != full.f_hz(32, 115) and loop.f_hz(32, 127) != full.f_hz(32, 127)


# ---- the landing: the bank search's end and the DAC code of 16 f_ref ---------------------------

def landing_law(step_f: float = 32e-15):
    """A law whose frequency falls about step_f / 5.2 pF a bank code (0.6 % at 32 fF, 3 % at 156 fF)
    and rises with the DAC code."""
    c_bits = tuple(step_f * 2 ** k for k in range(6))
    return m.CapLaw(2.42e-9, 1.40e-12, c_bits, (0, 64, 96, 127), (160e-15, 120e-15, 80e-15, 20e-15))


def test_search_bank_ends_on_the_largest_code_at_or_above_the_target():
    law = landing_law(156e-15)           # 3 % steps: no trial comes within 0.8 % of the target
    fs = [law.f_hz(b, 96) for b in range(64)]
    for target in (fs[35] * 0.999, fs[20] * 0.98, fs[50] * 0.999):
        want = max(b for b in range(64) if fs[b] >= target)
        assert P.search_bank(law, 96, target) == want
    assert P.search_bank(law, 96, fs[35] * 0.999) == 35
    # a target a little lower ends on a higher bank code, a little higher on a lower one
    assert P.search_bank(law, 96, fs[36] * 0.999) == 36 and P.search_bank(law, 96, fs[35] * 1.005) == 34
    # the logic's early stop: a trial of bits 5..2 within 2 counts of 256 (0.78 %) is taken as the
    # code, even if the tank is slow there (the DAC then raises the frequency)
    fine = landing_law()
    f36 = fine.f_hz(36, 96)
    assert P.search_bank(fine, 96, f36 * (1 + 1.4 / 256)) == 36      # 36 slow by 0.55 %: kept anyway
    # 36 slow by 0.62 % (its likeliest count over 256 cycles 254.4: 254, sure): bit 2 dropped, and
    # 35 (0.65 % above 36) is then 0.03 % fast: 35
    assert P.search_bank(fine, 96, f36 * (1 + 1.6 / 256)) == 35
    # 36 slow by 1.2 %: 35 is slow too, 34
    assert P.search_bank(fine, 96, f36 * (1 + 3 / 256)) == 34
    with pytest.raises(P.MeasurementFailed):
        P.search_bank(law, 96, 1.5 * fs[0])            # above the range: the search fails high
    with pytest.raises(P.MeasurementFailed):
        P.search_bank(law, 96, 0.5 * fs[63])           # below it: fails low


def test_landing_code_and_the_prediction():
    law = landing_law()
    fs = [law.f_hz(b, 96) for b in range(64)]
    target = fs[33] * (1 - 0.002)
    bank = P.search_bank(law, 96, target)
    code = P.landing_code(law, bank, target, near=96)
    assert law.f_hz(bank, code) == pytest.approx(target, rel=1e-7)
    # at or above the target at DAC 96, and a higher code a higher frequency here: the DAC lands
    # at or below 96
    assert bank == 33 and code < 96
    pred = P.predict_landing(law, 96, target)
    assert (pred["bank"], pred["point"]) == (bank, (bank, int(round(code))))
    assert pred["dac"] == pytest.approx(code)
    assert P.landing_code(law, bank, 3 * m.F0) == 127.0   # out of reach: the nearer end
    assert P.search_dac() == 96                          # rtl/ctrl_seq.sv's parameter


def test_landing_tolerance():
    assert not P.landing_differs((35, 98), 35, 98.26)
    assert not P.landing_differs((35, 98), 35, 98 + P.DAC_TOL)
    assert P.landing_differs((35, 98), 35, 98 + P.DAC_TOL + 0.01)
    assert P.landing_differs((35, 98), 35, 98 - P.DAC_TOL - 0.01)
    assert P.landing_differs((35, 98), 34, 98.0)
    assert P.landing_differs((35, 98), 35, float("nan"))


def test_scan_targets():
    per = 500e-12
    c = mpull.coarse_targets(per, 7)
    assert c[0] == 0.0 and len(c) == 7
    assert c[1:] == pytest.approx([j * per / 7 for j in range(1, 7)], abs=1e-24)
    # aimed relative to the first pulse's landing: a uniform grid over the period wherever it lands
    # (its delay 315 ps, placed with none: it lands 315 ps after its target)
    aimed = np.array(mpull.landed_targets(c, 315e-12, per))
    assert aimed[0] == pytest.approx(315e-12, abs=1e-24)
    assert np.sort(aimed) == pytest.approx(np.sort((315e-12 + np.arange(7) * per / 7) % per), abs=1e-22)
    # folded by half a period, an odd grid's 7 pulses fall on 7 phases, T0/14 apart: none twice
    folded = np.sort(aimed % (per / 2))
    assert np.diff(folded) == pytest.approx(np.full(6, per / 14), abs=1e-22)
    # an even one would fall on half as many
    even = np.array(mpull.landed_targets(mpull.coarse_targets(per, 6), 0.0, per)) % (per / 2)
    assert np.unique(np.round(even * 1e15)).size == 3
    # a first pulse placed with a delay lands by the difference
    assert mpull.landed_targets([20e-12, 100e-12], 310e-12, per, 300e-12) == pytest.approx([30e-12, 130e-12])
    with pytest.raises(P.MeasurementFailed):
        mpull.landed_targets(c, float("nan"), per)
    with pytest.raises(P.MeasurementFailed):
        mpull.landed_targets(c[:1], 315e-12, per)
    with pytest.raises(P.MeasurementFailed):
        mpull.coarse_targets(per, 2)
    d = mpull.dense_targets(290e-12, per, 8, 20e-12)
    assert d[0] == pytest.approx(270e-12) and d[-1] == pytest.approx(310e-12) and len(d) == 8
    assert mpull.dense_targets(10e-12, per, 3, 20e-12)[0] == pytest.approx(490e-12)    # wrapped
    with pytest.raises(P.MeasurementFailed):
        mpull.dense_targets(float("nan"), per)


def switch_shift(a, a0, slope=0.35, bend=4e-12, per=T):
    """A switch's pull, periodic in half a period: rising zeros at a0 and a0 + per/2 with `slope`."""
    x = 4 * np.pi * (np.asarray(a) - a0) / per
    return slope * per / (4 * np.pi) * np.sin(x) + bend * (np.cos(x) - 1)


def test_a_zero_the_dense_run_missed_gets_further_samples_on_its_short_side():
    per = T
    a0 = 478e-12
    coarse = (315e-12 + np.arange(mpull.COARSE_PULSES) * per / mpull.COARSE_PULSES) % per
    # the dense run placed about an estimate 33 ps late: the zero falls between a coarse sample
    # 20 ps before it (folded) and the dense run's first, 8 ps after it, and the window's before
    # side holds that one sample alone
    dense = np.array(mpull.dense_targets(a0 + 33e-12, per))
    scan = np.concatenate([coarse, dense])
    for order in (slice(None), slice(None, None, -1)):
        w = m.PullCurve.fit_window(scan[order], switch_shift(scan[order], a0), per, mpull.FIT_HALF_S)
        assert not w["ok"] and (w["before"], w["after"]) == (1, 5)
        tg = mpull.extra_targets(w, per)
        assert len(tg) == mpull.EXTRA_PULSES
        # all before the zero estimate, inside the window with 0.3 of it to spare
        off = m.wrap_array(np.array(tg) - w["a0_s"], per)
        assert off == pytest.approx(-np.linspace(0.2, 0.7, mpull.EXTRA_PULSES) * mpull.FIT_HALF_S, abs=1e-22)
        more = np.concatenate([scan[order], tg])
        w2 = m.PullCurve.fit_window(more, switch_shift(more, a0), per, mpull.FIT_HALF_S)
        assert w2["ok"] and w2["before"] == 4
        curve = m.PullCurve.from_scan(more, switch_shift(more, a0), per, fit_half_s=mpull.FIT_HALF_S)
        assert curve.arrival0_s == pytest.approx(a0, abs=0.05e-12)
        assert curve.slope(0.0) == pytest.approx(0.35, rel=5e-3)
    # the mirror image: short after the zero, the further run after it
    late = np.concatenate([coarse, mpull.dense_targets(a0 - 33e-12, per)])
    w = m.PullCurve.fit_window(late, switch_shift(late, a0), per, mpull.FIT_HALF_S)
    assert not w["ok"] and (w["before"], w["after"]) == (5, 1)
    off = m.wrap_array(np.array(mpull.extra_targets(w, per)) - w["a0_s"], per)
    assert (off > 0).all() and off.max() < 0.75 * mpull.FIT_HALF_S


def test_extra_targets_take_the_short_side_and_refuse_a_window_that_is_not_short():
    base = {"a0_s": 20e-12, "need": 6}
    side = lambda w: np.sign(m.wrap_array(np.array(mpull.extra_targets(w, T)) - 20e-12, T))
    assert (side(dict(base, before=1, after=4)) < 0).all()
    assert (side(dict(base, before=4, after=1)) > 0).all()
    assert (side(dict(base, before=1, after=1)) < 0).all()       # both short: before first
    assert (side(dict(base, before=2, after=3)) < 0).all()       # two a side, five in all: fewer
    assert (side(dict(base, before=3, after=2)) > 0).all()
    assert (side(dict(base, before=2, after=2)) < 0).all()       # a tie: before
    assert mpull.extra_targets(dict(base, a0_s=5e-12, before=0, after=6), T)[-1] == pytest.approx(477e-12)  # wrapped
    with pytest.raises(P.MeasurementFailed, match="not short"):
        mpull.extra_targets(dict(base, before=3, after=3), T)
    for bad in ({"a0_s": 20e-12}, dict(base, a0_s=float("nan"), before=1, after=4),
                dict(base, a0_s="x", before=1, after=4), dict(base, before=-1, after=4), None):
        with pytest.raises(P.MeasurementFailed):
            mpull.extra_targets(bad, T)
    with pytest.raises(P.MeasurementFailed):
        mpull.extra_targets(dict(base, before=1, after=4), T, pulses=0)


class FakeRun:
    """A run whose decks are not simulated (the scan's loop with its reductions patched): each
    deck's text, which the patched bodies make a key of `decks`, is filed under the run's folder
    name in `runs`."""

    def __init__(self, folder, decks, runs, vdd=1.2):
        self.folder, self.decks, self.runs, self.vdd = folder, decks, runs, vdd

    def simulate(self, name, text, **kwargs):
        self.runs[self.folder.name] = self.decks[text]
        return ""


KICK_A0_AFTER = 140e-12     # fake_scan's kick: its zero-pull arrival this much after the switch's a0
KICK_DPC = 420e-12          # and its pulse's delay from the reference (the switch's: 300 ps)


def fake_scan(monkeypatch, tmp_path, a0, miss_extra=0.0, runs=None):
    """_run_pull with its decks patched: each placed pulse lands 50 ps after its target (the coarse
    run's first 300 ps after the reference, placed with no delay), and pulls as switch_shift at a0;
    the further dense runs land miss_extra later still. The kick's runs pull as a 40 ps sine about
    a0 + KICK_A0_AFTER, their pulses KICK_DPC after the reference. Returns (pull, the targets of
    each run, in runs if given)."""
    import concurrent.futures
    runs, decks = {} if runs is None else runs, {}
    monkeypatch.setattr(mcommon, "sub_run", lambda run, name: FakeRun(run.folder / name, decks, runs, run.vdd))

    def deck(value):
        key = f"deck {len(decks)}"
        decks[key] = value
        return key

    def body(run, bank, dac, targets, period_est, tstop, dpc0=None, relative=False, pulse="inj"):
        return deck((list(targets), relative, tstop, pulse))

    def reduce_pulsed(path, vdd, free_rise, period, pulses, node="inj"):
        targets, relative, _, pulse = runs[path.parent.name]
        assert len(targets) == pulses and pulse == node == ("kick" if "kick" in path.parent.name else "inj")
        first = KICK_DPC if node == "kick" else 300e-12      # the unplaced first pulse's delay
        t = np.array(mpull.landed_targets(targets, first, period)) if relative else np.array(targets)
        late = miss_extra if "extra" in path.parent.name else 0.0
        arr = (t + 50e-12 + late) % period
        if node == "kick":
            shifts = 40e-12 * np.sin(2 * np.pi * (arr - a0 - KICK_A0_AFTER) / period)
            return {"arrivals": arr, "shifts": shifts, "s0": 0.0, "d_pc": np.full(arr.size, KICK_DPC),
                    "width": np.full(arr.size, 95e-12)}
        return {"arrivals": arr, "shifts": switch_shift(arr, a0, per=period), "s0": 0.0,
                "d_pc": np.full(arr.size, 300e-12), "width": np.full(arr.size, 90e-12)}

    monkeypatch.setattr(mpull, "pulsed_body", body)
    monkeypatch.setattr(mpull, "free_body", lambda run, bank, dac, tstop: deck(tstop))
    monkeypatch.setattr(mdiv, "div_body", lambda run, bank, dac: deck(None))
    monkeypatch.setattr(mpull, "reduce_pulsed", reduce_pulsed)
    monkeypatch.setattr(mpull, "reduce_free", lambda path, vdd: {"rise": np.arange(400) * T, "period_s": T,
                                                             "half_s": T / 2, "d_buf_s": 200e-12})
    monkeypatch.setattr(mdiv, "reduce_div", lambda path, vdd: {"f_hz": 1 / T, "d_div_s": 600e-12, "div_edges": 8})

    def submit(name, fn, *args):
        f = concurrent.futures.Future()
        f.set_result(fn(*args))
        return f

    c = 1 / ((2 * math.pi / T) ** 2 * 2.4e-9)
    law = m.CapLaw(2.4e-9, c, (0.0,) * 6, (0, 127), (0.0, 0.0))
    pull = mpull.run_pull(FakeRun(tmp_path, decks, runs), submit, law, (32, 94))
    return pull, runs


def test_the_scan_adds_a_run_on_the_short_side_and_no_more_than_it_needs(monkeypatch, tmp_path):
    # the zero where the coarse run's folded chord lands the dense run well: one coarse and one
    # dense run, each pulsed run to its run_end, the free run to its own end beyond the longest
    pull, runs = fake_scan(monkeypatch, tmp_path, 478e-12)
    assert sorted(k for k in runs if k.startswith("pull")) == ["pull_coarse", "pull_dense"]
    assert len(runs["pull_coarse"][0]) == mpull.COARSE_PULSES == 7 and len(runs["pull_dense"][0]) == mpull.DENSE_PULSES
    assert runs["free"] == pytest.approx(mpull.free_end(T), rel=1e-12)
    assert runs["free"] > runs["kick_coarse"][2] > runs["pull_coarse"][2] > runs["pull_dense"][2]
    assert runs["kick_coarse"][2] == pytest.approx(mpull.run_end(mpull.KICK_COARSE_PULSES, T), rel=1e-12)
    assert len(runs["kick_coarse"][0]) == mpull.KICK_COARSE_PULSES and len(runs["kick_dense"][0]) == mpull.KICK_DENSE_PULSES
    # the kick's zero in the switch's phase: its zero-pull arrival less the switch's a0 less the
    # later delay of its pulse (140 - (420 - 300) = +20 ps), mapped onto T0; its slope 2 pi 40 / T
    k = pull["kick"]
    assert k["delta_s"] == pytest.approx(KICK_DPC - 300e-12, abs=1e-15)
    assert k["zero_s"] == pytest.approx((KICK_A0_AFTER - (KICK_DPC - 300e-12)) * m.T0 / T, abs=0.05e-12)
    assert k["curve"].slope(0.0) == pytest.approx(2 * math.pi * 40e-12 / T, rel=5e-3)
    assert k["curve"].stable_zeros() == [0.0]
    assert pull["curve"].arrival0_s == pytest.approx(478e-12, abs=0.05e-12)
    assert pull["curve"].slope(0.0) == pytest.approx(0.35, rel=5e-3)
    assert pull["placement_offset"] == pytest.approx(50e-12, abs=1e-15)
    assert [w["ok"] for w in pull["fit_windows"]] == [True]


def test_the_scan_repairs_a_window_short_on_one_side(monkeypatch, tmp_path):
    # a pull whose coarse chord puts the dense run late: the repair's one further run of 3 before
    # the zero, after which the fit holds
    monkeypatch.setattr(mpull, "dense_targets", lambda a, per, pulses=6, half=25e-12: [
        float((a + x) % per) for x in np.linspace(-half, half, pulses) + 33e-12])
    pull, runs = fake_scan(monkeypatch, tmp_path, 478e-12)
    assert [k for k in sorted(runs) if k.startswith("pull_extra")] == ["pull_extra1"]
    assert len(runs["pull_extra1"][0]) == mpull.EXTRA_PULSES
    assert [w["ok"] for w in pull["fit_windows"]] == [False, True]
    assert pull["fit_windows"][0]["before"] == 1
    assert pull["curve"].arrival0_s == pytest.approx(478e-12, abs=0.05e-12)
    assert pull["curve"].slope(0.0) == pytest.approx(0.35, rel=5e-3)


def test_the_scan_stops_after_two_further_runs_and_fails_as_before(monkeypatch, tmp_path):
    # the further runs land 60 ps off their targets (a placement gone wrong): two of them, then the
    # fit's own failure
    monkeypatch.setattr(mpull, "dense_targets", lambda a, per, pulses=6, half=25e-12: [
        float((a + x) % per) for x in np.linspace(-half, half, pulses) + 33e-12])
    runs = {}
    with pytest.raises(ValueError, match="two on each side"):
        fake_scan(monkeypatch, tmp_path, 478e-12, miss_extra=60e-12, runs=runs)
    assert sorted(k for k in runs if k.startswith("pull")) == ["pull_coarse", "pull_dense", "pull_extra1",
                                                              "pull_extra2"]


def test_relative_placement_in_the_pulsed_deck():
    class R:
        vdd = 1.2
    import unittest.mock as um
    with um.patch.object(mcommon, "netlist_text", return_value=".subckt pulse_gen ref inj_en div_rst inj refd div_rstb z4 z3 z2 z1 z0 vdd vss\n.ends\n.subckt div2_tspc clk rstb q qb vdd vss\n.ends"):
        rel = mpull.pulsed_body(R(), 32, 94, mpull.coarse_targets(500e-12), 500e-12, 70e-9, None, True)
        ab = mpull.pulsed_body(R(), 32, 94, [10e-12, 20e-12], 500e-12, 70e-9, 300e-12)
    assert "let const.base = const.tgt[0] + const.dpc - const.dpci" in rel
    assert "const.base" in ab and "let const.base = " not in ab        # absolute: base stays 0
    assert "let dpci = 3e-10" in ab
    assert rel.count("let tgt[") == mpull.COARSE_PULSES

def test_varactor_at_or_below_zero_moves_into_the_fixed_part():
    law = m.CapLaw(2.4e-9, 1.4e-12, (35e-15, 70e-15, 140e-15, 280e-15, 560e-15, 1120e-15),
                   (0, 64, 127), (300e-15, 200e-15, 60e-15))
    for low in (-0.23e-15, -25e-15, 0.0):
        # the large-signal split leaves `low` at code 127 (the rest takes it all, or more)
        true = m.CapLaw(2.4e-9, 1.4e-12, law.c_bits_f, (0, 40, 80, 127), (146e-15, 90e-15, 30e-15, low))
        freqs = {c: true.f_hz(32, c) for c in (0, 40, 80, 127)}
        got, shift = mvar.large_signal_varactor(law, 32, freqs)
        assert shift == pytest.approx(min(low, 0.0), abs=1e-20)
        assert got.c_fixed_f == pytest.approx(1.4e-12 + min(low, 0.0), rel=1e-12)
        assert min(got.c_var_f) == pytest.approx(0.0, abs=1e-20)
        assert got.c_var_f[0] == pytest.approx(146e-15 - min(low, 0.0), rel=1e-9)
        for c in freqs:                      # every frequency of the law as measured, at every bank
            assert got.f_hz(32, c) == pytest.approx(freqs[c], rel=1e-12)
            assert got.f_hz(5, c) == pytest.approx(true.f_hz(5, c), rel=1e-12)
    # the unsorted order of the codes gives the same law
    rev = dict(reversed(list(freqs.items())))
    assert mvar.large_signal_varactor(law, 32, rev)[0] == got
    # more than SPLIT_SHIFT_MAX of the fixed capacitance (a frequency the fixed part cannot give)
    with pytest.raises(P.MeasurementFailed, match="falls to"):
        mvar.large_signal_varactor(law, 32, {**freqs, 127: 1.05 * freqs[127]})
    with pytest.raises(P.MeasurementFailed):          # garbled: a string, a nan, a code missing
        mvar.large_signal_varactor(law, 32, {**freqs, 127: "1.9e9"})
    with pytest.raises(P.MeasurementFailed):
        mvar.large_signal_varactor(law, 32, {**freqs, 127: float("nan")})
    with pytest.raises(P.MeasurementFailed):
        mvar.large_signal_varactor(law, 32, {0: freqs[0], 127: freqs[127]})


def test_frequency_resolution_is_the_drift_within_the_window():
    # a tank whose period falls from 500 to 499 ps over 41 cycles (linearly): the halves' mean
    # frequencies differ by about half of that swing
    periods = np.linspace(500e-12, 499e-12, 40)
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    f, df = mvar.frequency_and_resolution(rises, 0.0)
    assert f == pytest.approx(40 / rises[-1], rel=1e-12)
    first, second = 20 / rises[20], 20 / (rises[-1] - rises[20])
    assert df == pytest.approx(second - first, rel=1e-9)
    assert df / f == pytest.approx(0.5 / 499.5, rel=0.05)
    # the same drift the other way round reads the same resolution
    rev = np.concatenate(([0.0], np.cumsum(periods[::-1])))
    assert mvar.frequency_and_resolution(rev, 0.0)[1] == pytest.approx(df, rel=1e-6)
    # a steady tank resolves to zero
    assert mvar.frequency_and_resolution(np.arange(30) * 500e-12, 0.0)[1] == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(P.MeasurementFailed):
        mvar.frequency_and_resolution(rises[:5], 0.0)


def test_placement_offset_is_the_mean_landing_error():
    per = 500e-12
    tg = mpull.landed_targets(mpull.coarse_targets(per, 7), 315e-12, per)
    # the deck's run of the typical corner: each placed pulse 50.9 ps after its target
    arr = np.array(tg) + 50.9e-12 + np.array([0.0, 0.2, -0.1, 0.0, 0.1, -0.2, 0.0]) * 1e-12
    arr[arr >= per] -= per                            # wrapped into the period
    assert mpull.placement_offset(arr, tg, per) == pytest.approx(50.9e-12, abs=1e-15)
    assert mpull.placement_offset(np.array(tg) - 20e-12, tg, per) == pytest.approx(-20e-12, abs=1e-15)
    with pytest.raises(P.MeasurementFailed):          # not a fixed offset
        mpull.placement_offset(np.array(tg) + np.linspace(0, 40e-12, 7), tg, per)
    with pytest.raises(P.MeasurementFailed):
        mpull.placement_offset(arr[:-1], tg, per)


def test_provisional_params_are_a_plain_sine_with_the_measured_rest():
    law = landing_law()
    p = P.provisional_params(law, {"ztrim_step_s": 3.7e-12}, {"bracket_s": 0.15e-12}, 37e-9, "typical")
    assert p.pull.slope(0.0) == pytest.approx(4 * math.pi * P.PROVISIONAL_PULL_S / m.T0, rel=1e-3)
    # two stable zeros half a tank period apart, as the switch's curves
    assert p.pull.slope(m.T0 / 2 - 1e-15) == pytest.approx(p.pull.slope(0.0), rel=1e-2)
    assert p.pull(m.T0 / 4) == pytest.approx(0.0, abs=1e-15) and p.pull(m.T0 / 8) == pytest.approx(P.PROVISIONAL_PULL_S, rel=1e-3)
    assert p.pull.slope(0.0) == pytest.approx(0.50, abs=0.01)
    assert p.pull(0.0) == 0.0 and p.z0_s == 0.0 and p.walk_s == 0.0
    assert (p.ztrim_step_s, p.det_sigma_s, p.dac_tau_s, p.law) == (3.7e-12, 0.15e-12, 37e-9, law)
    with pytest.raises(KeyError):
        P.provisional_params(law, {}, {"bracket_s": 0.15e-12}, 37e-9, "typical")


def test_frequency_chain_commands_set_the_dac_bits():
    cmds = mvar.freq_chain_commands(94, 1.2, "freq_d94.raw")        # 94 = 1011110
    alters = [c for c in cmds if c.startswith("alter")]
    assert alters == ["alter vd6 dc=1.2", "alter vd5 dc=0.0", "alter vd4 dc=1.2", "alter vd3 dc=1.2",
                      "alter vd2 dc=1.2", "alter vd1 dc=1.2", "alter vd0 dc=0.0"]
    assert f"tran {mvar.STEP_FREQ:g} {mvar.FREQ_TSTOP:.6g} 0 {mvar.STEP_FREQ:g}" in cmds
    assert "write freq_d94.raw v(outp) v(outn)" in cmds and cmds[-1] == "destroy all"
    for bad in (128, -1, 3.5):
        with pytest.raises(ValueError):
            mvar.freq_chain_commands(bad, 1.2, "x.raw")
    # the chain's deck holds the sources the commands alter (freq_body's bits, at DAC code 0)
    assert mcommon.bits("d", 0, 7, 1.2) == [f"Vd{k} d{k} 0 0" for k in range(6, -1, -1)]


def test_the_record_sums_each_folder_decks_times():
    """Two decks in one folder add up; a second call (remeasure_pull's decks) adds to the first."""
    record, said = {}, []
    decks = [{"deck": "build/run/typical/pull_coarse/pull.sp", "wall_s": 70.0, "cpu_s": 69.0},
             {"deck": "build/run/typical/free/pull.sp", "wall_s": 30.0, "cpu_s": 29.5},
             {"deck": "build/run/typical/pull_coarse/pull.sp", "wall_s": 5.0, "cpu_s": 4.0}]
    P.deck_record(record, decks, said.append, "typical")
    assert record["cpu_seconds"] == {"pull_coarse": 73.0, "free": 29.5}
    assert record["deck_wall_seconds"] == {"pull_coarse": 75.0, "free": 30.0}
    assert len(record["decks"]) == 3 and len(said) == 2 and "pull_coarse: 75.0 s wall, 73.0 s CPU (2 decks)" in said[0]
    P.deck_record(record, decks[1:2], said.append, "typical")
    assert record["cpu_seconds"]["free"] == 59.0 and len(record["decks"]) == 4
