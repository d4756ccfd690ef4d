"""Free-running frequency of the LC tank at one bank and DAC code, and sweeps of it.

Each deck holds the tank (circuits/osc.sp: coil, osc_core, bank_inj, varactor), the DAC (dac_r2r,
its bits from DC sources that stand in for the logic, through the DAC's own input inverters), the
bias (bias_beta) and the tank's loads: the CML-to-CMOS buffer (buf_cml2cmos) into the 0.5 pF
distribution load (cap_cmim) and the divide-by-2's clock input (div2_tspc). The injection gate is
held low by a kit inverter. The tank starts from an .ic of 0.8 V differential, runs SETTLE cycles to
reach its steady state, and the frequency is measured over CYCLES whole cycles between rising
differential zero crossings, at 50 time steps a cycle (10 ps).
"""

from __future__ import annotations

import concurrent.futures
import dataclasses

from onilck.ngspice import Run, SimulationFailed, measures

TANK_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "dac_r2r", "bias_beta", "buf_cml2cmos",
              "div2_tspc"]
SETTLE = 15
CYCLES = 25
STEP_PS = 10.0


def _bits(prefix: str, code: int, width: int) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{prefix} code {code} out of range")
    return [f"V{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(width - 1, -1, -1)]


def deck(bank: int, dac: int, tstop_ns: float = 27.0) -> str:
    """The deck body for one (bank, DAC) point; prints fghz, swing_se_v (single-ended peak) and
    idd_ma (mean supply current of tank, bias and DAC)."""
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
        "Xd2 clk_out q2 q2b vdd 0 div2_tspc",
        ".ic v(outp)={vdd+0.4} v(outn)={vdd-0.4}",
        ".options method=trap",
        f".tran {STEP_PS}p {tstop_ns}n 0 {STEP_PS}p",
        f".meas tran t_a when v(outp)=v(outn) rise={SETTLE}",
        f".meas tran t_b when v(outp)=v(outn) rise={SETTLE + CYCLES}",
        f".meas tran fghz param='{CYCLES}/(t_b-t_a)/1e9'",
        f".meas tran vmax max v(outp) from={0.6 * tstop_ns}n to={tstop_ns}n",
        f".meas tran vmin min v(outp) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".meas tran swing_se_v param='(vmax-vmin)/2'",
        f".meas tran idd avg i(vdd) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".meas tran idd_ma param='-idd*1e3'",
        f".meas tran vtune_v avg v(vtune) from={0.6 * tstop_ns}n to={tstop_ns}n",
        ".control\nset num_threads=1\n.endc",
    ]
    return "\n".join(lines)


def point(run: Run, bank: int, dac: int, tstop_ns: float = 27.0) -> dict[str, float]:
    """{fghz, swing_se_v, idd_ma, vtune_v} at one point, in run.folder; raises SimulationFailed."""
    log = run.simulate(f"tank_b{bank}_d{dac}", deck(bank, dac, tstop_ns),
                       needs=("fghz", "swing_se_v", "idd_ma", "vtune_v"), levels=["osc"], cells=TANK_CELLS)
    found = measures(log)
    f = found["fghz"]
    if not 0.5 < f < 5.0:
        raise SimulationFailed(f"implausible frequency {f} GHz at bank {bank} DAC {dac}")
    return {k: found[k] for k in ("fghz", "swing_se_v", "idd_ma", "vtune_v")}


def free_running_ghz(run: Run, bank: int, dac: int, tstop_ns: float = 27.0) -> float:
    """Steady-state free-running frequency in GHz at one (bank code, DAC code)."""
    return point(run, bank, dac, tstop_ns)["fghz"]


def sweep(run: Run, points, processes: int = 3, tstop_ns: float = 27.0) -> dict[tuple[int, int], float]:
    """{(bank, dac): f in GHz} over points, processes ngspice runs at once, each in its own folder
    run.folder / f'b{bank}_d{dac}'. Raises SimulationFailed if any run fails."""
    points = list(dict.fromkeys((int(b), int(d)) for b, d in points))

    def one(p):
        sub = dataclasses.replace(run, folder=run.folder / f"b{p[0]}_d{p[1]}")
        return p, free_running_ghz(sub, p[0], p[1], tstop_ns)

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        return dict(pool.map(one, points))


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


@dataclasses.dataclass
class Preset:
    """The codes that put the free-running frequency nearest a target, as measured at the corner."""
    bank: int
    dac: int
    f_ghz: float
    gain_mhz_per_lsb: float   # the DAC's local gain at that code
    amplitude: float          # single-ended tank swing there, V
    vtune: float              # the DAC's output there, V


DAC_GRID = (8, 24, 40, 56, 72, 88, 104, 120)


def preset_codes(run: Run, f_target_hz: float, processes: int = 3, dac_range=(12, 116)) -> Preset:
    """Measure the tank at this corner and choose (bank, DAC) for f_target.

    The bank comes first, from f at DAC 64 over a coarse then a fine set of banks; then at that bank
    and its two neighbours the DAC is swept over DAC_GRID, and among the crossings of f_target that
    lie inside dac_range the one with the least local DAC gain is taken (the drift loop's code step
    is then the smallest phase step). The chosen point is measured once more."""
    target = f_target_hz / 1e9
    sub = dataclasses.replace(run, folder=run.folder / "preset")
    coarse = sweep(sub, [(b, 64) for b in (0, 12, 24, 36, 48, 63)], processes)
    banks = sorted(b for b, _ in coarse)
    fs = [coarse[(b, 64)] for b in banks]
    if not fs[-1] <= target <= fs[0]:
        raise SimulationFailed(f"{target} GHz is outside the bank's range {fs[-1]:.4f}..{fs[0]:.4f} GHz at DAC 64")
    for lo, hi, flo, fhi in zip(banks, banks[1:], fs, fs[1:]):
        if fhi <= target <= flo:
            guess = round(lo + (hi - lo) * (flo - target) / (flo - fhi))
            break
    candidates = [b for b in range(guess - 1, guess + 2) if 0 <= b < 64]
    grid = sweep(sub, [(b, d) for b in candidates for d in DAC_GRID], processes)
    best = None
    for b in candidates:
        curve = [(d, grid[(b, d)]) for d in DAC_GRID]
        for (d0, f0), (d1, f1) in zip(curve, curve[1:]):
            if f0 <= target <= f1 and f1 > f0:
                code = round(d0 + (d1 - d0) * (target - f0) / (f1 - f0))
                gain = (f1 - f0) / (d1 - d0) * 1e3
                if dac_range[0] <= code <= dac_range[1] and (best is None or gain < best[2]):
                    best = (b, code, gain)
    if best is None:
        raise SimulationFailed(f"no bank of {candidates} reaches {target} GHz inside DAC codes {dac_range}")
    b, code, gain = best
    final = point(dataclasses.replace(sub, folder=sub.folder / f"final_b{b}_d{code}"), b, code)
    return Preset(b, code, final["fghz"], gain, final["swing_se_v"], final["vtune_v"])
