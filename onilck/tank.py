"""Free-running frequency of the LC tank at one bank and DAC code, and sweeps of it.

Each deck holds the tank (circuits/osc.sp: coil, osc_core, bank_inj, varactor), the DAC (dac_r2r,
its bits from DC sources that stand in for the logic, through the DAC's own input inverters), the
bias (bias_beta) and the tank's loads: the CML-to-CMOS buffer (buf_cml2cmos) into the 0.5 pF
distribution load (cap_cmim) and the divide-by-2's clock input (div2_tspc). The injection gate is
held low by a kit inverter. The tank starts with its nodes 50 mV apart at the operating point, which
drives the coil's DC resistance: at t = 0 the coil holds some tens of mA and the tank almost no
voltage, so it starts at a zero crossing with about its steady amplitude and without the charge kick
that a large voltage .ic gives the varactor's vtune node (whose filter settles in about 30 ns). It
runs SETTLE cycles, and the frequency is measured over CYCLES whole cycles between rising
differential zero crossings, at 50 time steps a cycle (10 ps). At bank 32, DAC 0, typical, that
reads 0.05 % below the frequency of cycles 30 to 40 of a 20 ns run (1.99785 against 1.99880 GHz):
the amplitude still relaxes by about 2 % over those cycles (run by hand, 2026-12-19).
"""

from __future__ import annotations

import concurrent.futures
import dataclasses

from onilck.ngspice import Run, SimulationFailed, measures

TANK_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "dac_r2r", "bias_beta", "buf_cml2cmos",
              "div2_tspc"]
SETTLE = 4
CYCLES = 12
TSTOP_NS = 11.0   # 17 rising crossings at the lowest frequency (1.6 GHz) with 0.4 ns to spare
STEP_PS = 10.0


def _bits(prefix: str, code: int, width: int) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{prefix} code {code} out of range")
    return [f"V{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(width - 1, -1, -1)]


def deck(bank: int, dac: int, tstop_ns: float = TSTOP_NS, step_ps: float = STEP_PS,
         settle: int | None = None, cycles: int | None = None) -> str:
    """The deck body for one (bank, DAC) point; prints fghz (over cycles whole cycles after settle),
    t_first_ns (the first rising differential zero crossing), swing_se_v (single-ended peak) and
    idd_ma (mean supply current of tank, bias and DAC)."""
    settle = SETTLE if settle is None else settle
    cycles = CYCLES if cycles is None else cycles
    lines = [
        "Vdd vdd 0 {vdd}",
        "Xbias vbn vbp vdd 0 bias_beta",
        "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r",
        *_bits("d", dac, 7),
        *_bits("bk", bank, 6),
        "Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj vtune vbn vdd 0 osc",
        "* injection gate held low by a kit inverter",
        "XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
        "XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
        "* the tank's loads: the buffer into 0.5 pF of cap_cmim and the divide-by-2's clock input",
        "Xbuf outp outn clk_out vdd 0 buf_cml2cmos",
        "Xload clk_out 0 cap_cmim w=18.25u l=18.25u",
        "Xd2 clk_out vdd q2 q2b vdd 0 div2_tspc",   # rstb at vdd: the divide-by-2 runs
        ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}",
        ".options method=trap",
        f".tran {step_ps}p {tstop_ns}n 0 {step_ps}p",
        ".meas tran t_first when v(outp)=v(outn) rise=1",
        ".meas tran t_first_ns param='t_first*1e9'",
        f".meas tran t_a when v(outp)=v(outn) rise={settle}",
        f".meas tran t_b when v(outp)=v(outn) rise={settle + cycles}",
        ".meas tran t_a_ns param='t_a*1e9'",
        f".meas tran fghz param='{cycles}/(t_b-t_a)/1e9'",
        f".meas tran vmax max v(outp) from={0.6 * tstop_ns}n to={tstop_ns}n",
        f".meas tran vmin min v(outp) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".meas tran swing_se_v param='(vmax-vmin)/2'",
        f".meas tran idd avg i(vdd) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".meas tran idd_ma param='-idd*1e3'",
        f".meas tran vtune_v avg v(vtune) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".control\nset num_threads=1\n.endc",
    ]
    return "\n".join(lines)


def point(run: Run, bank: int, dac: int, tstop_ns: float = TSTOP_NS, **kw) -> dict[str, float]:
    """{fghz, swing_se_v, idd_ma, vtune_v, t_first_ns, t_a_ns} at one point, in run.folder (t_a_ns:
    the rising crossing that starts the frequency window); raises SimulationFailed. kw: deck's
    step_ps, settle, cycles."""
    log = run.simulate(f"tank_b{bank}_d{dac}", deck(bank, dac, tstop_ns, **kw),
                       needs=("fghz", "swing_se_v", "idd_ma", "vtune_v", "t_first_ns", "t_a_ns"),
                       levels=["osc"], cells=TANK_CELLS)
    found = measures(log)
    f = found["fghz"]
    if not 0.5 < f < 5.0:
        raise SimulationFailed(f"implausible frequency {f} GHz at bank {bank} DAC {dac}")
    return {k: found[k] for k in ("fghz", "swing_se_v", "idd_ma", "vtune_v", "t_first_ns", "t_a_ns")}


def free_running_ghz(run: Run, bank: int, dac: int, tstop_ns: float = TSTOP_NS) -> float:
    """Steady-state free-running frequency in GHz at one (bank code, DAC code)."""
    return point(run, bank, dac, tstop_ns)["fghz"]


def tstop_for(f_low_ghz: float | None) -> float:
    """The transient's length (ns) that holds SETTLE + CYCLES + 1 rising crossings, with 0.4 ns to
    spare, for a tank no slower than f_low_ghz; TSTOP_NS (the lowest frequency, 1.6 GHz) if None."""
    if f_low_ghz is None:
        return TSTOP_NS
    if not f_low_ghz > 0:
        raise ValueError(f"a frequency bound of {f_low_ghz!r} GHz")
    return min(TSTOP_NS, (SETTLE + CYCLES + 1) / f_low_ghz + 0.4)


def sweep(run: Run, points, processes: int = 3, tstop_ns: float = TSTOP_NS) -> dict[tuple[int, int], float]:
    """{(bank, dac): f in GHz} over points, each in its own folder run.folder / f'b{bank}_d{dac}'.
    Raises SimulationFailed if any run fails.

    The points of one DAC code run in falling bank code order, one after another, and the DAC codes
    side by side (at most `processes` runs at once): a higher bank code adds capacitance, so the
    frequency just measured at bank code b + 1, less 1 %, bounds the one at b from below, and the
    transient at b is cut to the length that bound needs (tstop_for); the frequency window (crossings
    SETTLE to SETTLE + CYCLES) is the same as in a run of tstop_ns. A run that then holds too few
    crossings (a bank that is not monotone) is run again at tstop_ns."""
    points = list(dict.fromkeys((int(b), int(d)) for b, d in points))
    chains: dict[int, list[int]] = {}
    for b, d in points:
        chains.setdefault(d, []).append(b)

    def one(bank, dac, tstop):
        sub = dataclasses.replace(run, folder=run.folder / f"b{bank}_d{dac}")
        return free_running_ghz(sub, bank, dac, tstop)

    def chain(dac):
        found, bound = {}, None
        for bank in sorted(chains[dac], reverse=True):
            tstop = min(tstop_ns, tstop_for(bound))
            try:
                f = one(bank, dac, tstop)
            except SimulationFailed:
                if tstop >= tstop_ns:
                    raise
                f = one(bank, dac, tstop_ns)
            found[(bank, dac)] = f
            bound = 0.99 * f
        return found

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        out = {}
        for part in pool.map(chain, sorted(chains)):
            out |= part
    return {p: out[p] for p in points}


def tuning_figures(freqs: dict[tuple[int, int], float], banks: int = 64, dac_low: int = 0,
                   dac_high: int = 127) -> dict[str, float]:
    """The tuning bench's figures from {(bank, dac): f}.

    f_max(k) is at dac_high (smallest capacitance), f_min(k) at dac_low. step(k) = f_max(k) -
    f_max(k+1); overlap(k) = f_max(k+1) - f_min(k); overlap_pct = least 100*overlap/step over
    k = 0..banks-2; span_steps = least (f_max(k) - f_min(k))/step(k) over the same k.
    f_lowest_ghz = f_min(banks-1), f_highest_ghz = f_max(0). Every point must be present; a step
    that is not positive is an error (the bank is not monotone)."""
    missing = [(k, d) for k in range(banks) for d in (dac_low, dac_high) if (k, d) not in freqs]
    if missing:
        raise ValueError(f"missing points {missing[:4]}")
    fmax = [float(freqs[(k, dac_high)]) for k in range(banks)]
    fmin = [float(freqs[(k, dac_low)]) for k in range(banks)]
    overlap, span = [], []
    for k in range(banks - 1):
        step = fmax[k] - fmax[k + 1]
        if not step > 0:
            raise ValueError(f"bank step {k}->{k + 1} is not positive ({step:.6g} GHz)")
        overlap.append(100.0 * (fmax[k + 1] - fmin[k]) / step)
        span.append((fmax[k] - fmin[k]) / step)
    return {"f_lowest_ghz": fmin[banks - 1], "f_highest_ghz": fmax[0],
            "overlap_pct": min(overlap), "span_steps": min(span)}
