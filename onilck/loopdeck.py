"""The closed-loop deck of onilck on transistors, its run, its lock figures and its comparison with
the model.

The deck holds circuits/onilck.sp (every analog block as transistors), the reference as a source
with 100 ps edges behind a kit resistor, the 0.5 pF distribution load (cap_cmim) on clk_out, the
supply, and the logic that acts during the run: onilck_ctrl itself (rtl/), wrapped for d_cosim
(benches/cosim/loop_logic.sv, Icarus), started in drift tracking from preset codes (plusargs) with
its bridges' thresholds, delays and edges set. The logic holds the divider's reset from its own
reset and releases it after the first reference edge; the analog retimes the release to the next
reference edge (the divider's alignment), so div's edge falls in the slot that the detector
samples. The run starts from preset voltages: the tank at a zero crossing with about its steady
amplitude, vtune at its settled value under the tank's swing, the bank's plates where the preset
code holds them, and the divider in its reset state; the reference's first edge is placed so that
the first pulse meets the tank a set phase error away from the lock point that the model predicts.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np

from . import meas, raw
from .ngspice import ROOT, Run, measures

F_REF = 125e6
T_REF = 1 / F_REF
T0 = T_REF / 16
LAST = 16              # the cycles the lock figures are taken over
SOURCE_TO_PORT_S = 50e-12   # the reference source's start to its 50 % point at pulse_gen's ref port:
                            # half its 100 ps edge (the 50 ohm and the port's 9 fF add under 1 ps)
TSTEP_MAX = 5e-12      # 100 steps a 2 GHz cycle: the step of the pull runs that the model's parameters
                       # come from (onilck/measure/pull.py), so that trap's phase errors are alike in the
                       # model and in the loop it is compared with (2.5 ps moved a kicked tank's shift
                       # by 3.5 %: docs/noise.md); about 12 s of one core a reference cycle at typical
REF_EDGE_S = 100e-12   # the reference source's rise and fall
LOGIC_DELAY_S = 200e-12   # d_cosim's delay from the logic's event to its outputs
START_RUN_S = 4e-9     # the start run: the deck's first 4 ns with no reference edge
VVP = ROOT / "build" / "cosim" / "loop_logic.vvp"
SAVED = ["v(ref)", "v(clk_out)", "i(vdd)", "v(div)", "v(bb)", "v(xtop.refd)", "v(xtop.outp)",
         "v(xtop.outn)", "v(xtop.vtune)", "v(inj_en)", "v(div_rst)", "v(xtop.inj)", "v(kick_en)",
         "v(xtop.kick)"] + [f"v(d{b})" for b in range(7)]     # inj: the switch's pulses; kick: the kick's
# the tank's device nodes for its stress figures (stress below): the switch's gate, its well, osc_core's
# tail, and each bank bit's plates and switch gate (the same node names in circuits/bank_inj.sp and in
# its extracted netlist, build/layout/bank_inj_merged.spice: injb, nw, ak, bk and gk are nets of the
# drawn cell; only the devices' names differ, Magic's X30 for XSW, X596 and X323 for XWp and XWn,
# X192 and X31 for XDIp and XDIn)
BANK = "xtop.xosc.xbank"
STRESS_NODES = [f"{BANK}.injb", f"{BANK}.nw", "xtop.xosc.xcore.tail", "vdd"] + [f"{BANK}.{n}{k}" for k in range(6) for n in "abg"]
SAVED += [f"v({n})" for n in STRESS_NODES if f"v({n})" not in SAVED]
# the logic's other outputs as the analog sees them (the trim, the polarity select, the kick's hold),
# for the relock run's trace (onilck/looptrace.py)
SAVED += [f"v(z{b})" for b in range(5)] + ["v(pol)", "v(inj_hold)"]
# The pairs across each thin-oxide device of the tank, (a, b, the devices and terminals across a-b):
# the switch XSW (drain outp, gate injb, source outn, bulk nw), its well ties XWp (drain nw, gate outn,
# source outp) and XWn (drain nw, gate outp, source outn), the driver XDIp/XDIn (input inj, output
# injb; XDIp's source and bulk on nw), osc_core's pair, the varactor's gate to its source and drain at
# vtune, and each bank bit's switch (plates ak, bk, gate gk). The reservoir XCr (nw to vss) is a MIM
# capacitor, not a thin-oxide device: no pair here.
_P, _N, _B = "xtop.outp", "xtop.outn", BANK
OXIDE_PAIRS = ([(_P, _N, "XSW drain-source, osc_core XMp/XMn gate-drain, XWp/XWn gate-source"),
                (_P, f"{_B}.injb", "XSW gate-drain"), (_N, f"{_B}.injb", "XSW gate-source"),
                (f"{_B}.injb", f"{_B}.nw", "XSW gate-bulk, XDIp drain-source"),
                (_N, f"{_B}.nw", "XWp gate-drain, XWn source-drain"),
                (_P, f"{_B}.nw", "XWn gate-drain, XWp source-drain"),
                ("xtop.inj", f"{_B}.injb", "XDIp/XDIn gate-drain"), ("xtop.inj", f"{_B}.nw", "XDIp gate-source"),
                ("xtop.inj", "0", "XDIn gate-source"),
                (f"{_B}.injb", "0", "XDIn drain-source"),
                (_P, "xtop.xosc.xcore.tail", "osc_core XMp drain-source, XMn gate-source"),
                (_N, "xtop.xosc.xcore.tail", "osc_core XMn drain-source, XMp gate-source"),
                (_P, "xtop.vtune", "varactor XVp gate-source/drain"), (_N, "xtop.vtune", "varactor XVn gate-source/drain")]
               + [(f"{_B}.{x}{k}", f"{_B}.{y}{k}", f"bank bit {k}'s switch XS{k} {what}") for k in range(6)
                  for x, y, what in (("a", "g", "drain-gate"), ("b", "g", "source-gate"), ("a", "b", "drain-source"))])
# The junctions, (p side, n side, the device and junction): the switch's and the well ties' p+ drains
# and sources against their n-well nw (which XWp/XWn and the reservoir XCr hold near the higher tank
# node), the well against the substrate, the driver's output injb (XDIp's p+ drain in its n-well, on
# nw with its source, XDIn's n+ drain in the substrate), and the n+/p-substrate junctions of the bank
# switches (forward biased when a plate falls below vss)
JUNCTION_PAIRS = ([(_P, f"{_B}.nw", "XSW drain, XWp source p+ to nw"), (_N, f"{_B}.nw", "XSW source, XWn source p+ to nw"),
                   ("0", f"{_B}.nw", "nw to the substrate"), (f"{_B}.injb", f"{_B}.nw", "XDIp drain p+ to its well nw"),
                   ("0", f"{_B}.injb", "XDIn drain n+ to the substrate")]
                  + [("0", f"{_B}.{x}{k}", f"bank bit {k}'s switch XS{k} {what} n+ to the substrate")
                     for k in range(6) for x, what in (("a", "drain"), ("b", "source"))])


# The switch's well nw and its reservoir XCr (2.4 pF) at the start: nw's level between pulses in
# benches/blocks/inj_idle.sp (pulsed, the schematic) is vdd + 0.31 / 0.21 / 0.41 V at typical / slow /
# fast; left to the operating point it starts at vdd (XRw, the well's bias) and the ties charge the
# reservoir over some 20 ns at typical (vdd + 0.15 V after 5 ns, + 0.33 V after 20 ns) and longer at
# slow (+ 0.18 V after 20 ns), with XSW's gate below the tank's peaks meanwhile. 0.3 V lies within
# 0.11 V of the settled level at every corner: below it at fast (the ties charge the rest at the first
# peaks), above it at slow (the well gives the rest back to the tank).
NW_PRESET_V = 0.3

# Preset states as shares of vdd (the cells' headers and docs/timing.md): the divider held in its
# reset state, (q, q1, q2, q3) = 0000 with div low (div2_tspc's x and a high, div8's slave nodes
# s1..s3 high); pulse_gen's div_rst latches holding the reset (their n nodes high), so that the
# divider is released only by the logic's div_rst, retimed to a rising reference edge; and the
# inj_en flip-flop's master holding inj_en = 0, so that the first reference edge, which comes while
# the tank is still settling from its start (its first periods are short), gives no pulse: the
# first pulse is the second edge's, one reference cycle into the run.
DIVIDER_RESET_IC: dict[str, float] = {
    "xtop.xd2.x": 1.0, "xtop.xd2.a": 1.0,
    "xtop.xd8.s1": 1.0, "xtop.xd8.s2": 1.0, "xtop.xd8.s3": 1.0,
    "xtop.xpg.xra.n": 1.0, "xtop.xpg.xrc.n": 1.0,
    "xtop.xpg.xla.n": 0.0,
}


@dataclasses.dataclass(frozen=True)
class Codes:
    """The codes the run starts from (the model's calibration reached them)."""
    bank: int
    dac: int
    ztrim: int
    dac_frac: int = 0      # the drift tracker's fractional part, in 1/2^F LSB
    pol: int = 0           # the divider clock's polarity select (POL's value, which track_start takes)
    gain_med: int | None = None   # GAIN_MED's register value for the run (None: the wrapper's, 0x24);
                                  # the relock run writes GAIN_SLOW's there, so that its tracker holds
                                  # the code before the loss as LOCKED's final gear does


def ref_pwl(edges, vdd: float, edge_s: float = REF_EDGE_S) -> str:
    """The reference source as a PWL: a pulse at each of the rising edges' start times `edges` (s,
    increasing, at least a reference cycle apart), shaped as the PULSE source's (edge_s rise, high
    until half a reference cycle after its start, edge_s fall), held low between them, so that edges
    left out are a reference loss and an edge moved later comes back at another phase. ValueError
    on no edges, a time that is not finite or negative, or edges closer than a reference cycle."""
    try:
        e = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the reference edges must be numbers") from None
    if e.ndim != 1 or e.size == 0 or not np.isfinite(e).all() or e[0] < 0:
        raise ValueError("the reference edges must be a non-empty list of finite times from 0 on")
    if e.size > 1 and np.min(np.diff(e)) < T_REF * (1 - 1e-6):
        raise ValueError("the reference edges must be at least a reference cycle apart")
    points = [] if e[0] == 0 else [(0.0, 0.0)]
    for t in e:
        points += [(t, 0.0), (t + edge_s, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + edge_s, 0.0)]
    text = [f"{t:.12g} {v:.6g}" for t, v in points]
    lines = [" ".join(text[k:k + 8]) for k in range(0, len(text), 8)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def body(run: Run, codes: Codes, cycles: int, ic: dict[str, float], t_ref0: float,
         tstop: float | None = None, ref_edges=None) -> str:
    """The deck's body for onilck's loop at this run's corner; the reference's first rising edge
    starts at t_ref0 (its 50 % point 50 ps later). The run ends 0.5 ns after the last of `cycles`
    reference cycles, or at tstop when given. ref_edges (optional): the reference as a PWL with a
    pulse at each of these start times instead (ref_pwl: a loss, a return at another phase); t_ref0
    is then ignored and tstop must be given."""
    vdd = run.vdd
    if ref_edges is None:
        source = f"PULSE(0 {vdd} {t_ref0:.6g} {REF_EDGE_S * 1e12:.0f}p {REF_EDGE_S * 1e12:.0f}p " \
                 f"{T_REF / 2 - REF_EDGE_S:.6g} {T_REF:.6g})"
    else:
        if tstop is None:
            raise ValueError("a deck with given reference edges needs its tstop")
        source = ref_pwl(ref_edges, vdd)
    tstop = cycles * T_REF + t_ref0 + 0.5e-9 if tstop is None else tstop
    vvp = run.folder / "loop_logic.vvp"    # ngspice lowers the case of sim_args: a link in the run folder
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP.relative_to(ROOT)} is missing: run `make cosim` first")
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(VVP)
    ics = " ".join(f"v({node})={value:.6g}" for node, value in ic.items())
    plus = (f'"+bank={codes.bank}" "+dac={codes.dac}" "+dac_frac={codes.dac_frac}" '
            f'"+ztrim={codes.ztrim}" "+pol={codes.pol}"')
    if codes.gain_med is not None:
        if isinstance(codes.gain_med, bool) or not isinstance(codes.gain_med, int) or not 0 <= codes.gain_med < 256:
            raise ValueError(f"GAIN_MED must be a register value 0..255: {codes.gain_med!r}")
        plus += f' "+gain_med={codes.gain_med}"'
    saved = " ".join(SAVED)
    outputs = ([f"d{b}" for b in range(6, -1, -1)] + [f"bank{b}" for b in range(5, -1, -1)]
               + [f"z{b}" for b in range(4, -1, -1)] + ["inj_en", "kick_en", "inj_hold", "div_rst", "pol"])
    presets = ([(codes.dac >> b) & 1 for b in range(6, -1, -1)] + [(codes.bank >> b) & 1 for b in range(5, -1, -1)]
               + [(codes.ztrim >> b) & 1 for b in range(4, -1, -1)] + [1, 0, 0, 1, codes.pol])   # inj_en and div_rst high
    digital = ([f"q{b}" for b in range(6, -1, -1)] + [f"p{b}" for b in range(5, -1, -1)]
               + [f"y{b}" for b in range(4, -1, -1)] + ["qen", "qkick", "qhold", "qdr", "qpol"])
    OUT_BRIDGES = "\n".join(f"aout_{n} [{q}] [l_{n}] dbr{v}" for q, n, v in zip(digital, outputs, presets))
    LOGIC_OUT_R = "\n".join(f"xr_{n} l_{n} {n} 0 rppd w=1u l=2u" for n in outputs)
    return f"""
* supply and the reference: 125 MHz, 100 ps edges, behind a kit resistor of about 50 ohm
vdd vdd 0 {vdd}
vrefs refs 0 {source}
xrs refs ref 0 rppd w=4u l=0.6u
* every analog block as transistors
xtop ref bank5 bank4 bank3 bank2 bank1 bank0 d6 d5 d4 d3 d2 d1 d0 z4 z3 z2 z1 z0 inj_en kick_en inj_hold div_rst pol div
+ bb clk_out vdd 0 onilck
* the distribution load: 0.5 pF of cap_cmim (1.5 fF/um2 at typical)
xload clk_out 0 cap_cmim w=18.25u l=18.25u
* the logic, onilck_ctrl through d_cosim; its bridges' thresholds, delays and edges set here
.model abr adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p)
* two output bridges, alike but for the level they hold before the logic's first event (out_undef):
* each output bit takes the one of its preset value, so that the operating point already sees the
* preset codes (d_cosim's outputs are unknown until its first input event)
.model dbr0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=20p t_fall=20p)
.model dbr1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} input_load=1f t_rise=20p t_fall=20p)
* reset: a short high from 1 ps gives the logic its first event, at which the wrapper shows the
* preset codes; its fall at 50 ps resets the logic, and its release at 110 ps writes the presets
* into the logic's registers (benches/cosim/loop_logic.sv)
vrst rst 0 PWL(0 0 1p 0 2p {vdd} 50p {vdd} 60p 0 100p 0 110p {vdd})
ain [ref div bb rst] [dref ddiv dbb drst] abr
* d_cosim's output delay: {LOGIC_DELAY_S * 1e12:.0f} ps, about the kit's flip-flop's clock-to-output
* (sg13g2_dfrbp_1, CLK to Q rising, 0.19 to 0.25 ns at typical with light loads); left at its
* default, every output came 1 ns after the logic's event
.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY_S:.4g} sim_args=["./loop_logic.vvp" {plus}]
alogic [dref ddiv dbb drst] [q6 q5 q4 q3 q2 q1 q0 p5 p4 p3 p2 p1 p0 y4 y3 y2 y1 y0 qen qkick qhold qdr qpol] logic
{OUT_BRIDGES}
* the logic's outputs reach the analog through a kit resistor each (about 500 ohm, a standard
* cell's output resistance), not straight from the bridges' ideal sources; bank5..bank0 too, as a
* real logic output would: bank_inj drives its switches' gates from inverters of its own
{LOGIC_OUT_R}
* preset voltages
.ic {ics}
.options method=trap
.control
set num_threads=1
save {saved}
tran {TSTEP_MAX:.4g} {tstop:.6g} 0 {TSTEP_MAX:.4g}
write loop.raw {saved}
.endc
"""


def _bits(prefix: str, code: int, width: int) -> list[str]:
    return [f"V{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(width - 1, -1, -1)]


def vtune_dc(run: Run, dac: int) -> float:
    """The DAC's own DC output at a code, loaded by the varactor with the tank at its common mode
    (vdd): the operating point of dac_r2r and the varactor, bits from DC sources."""
    sub = dataclasses.replace(run, folder=run.folder / "vtune")
    text = sub.simulate(f"vtune_d{dac}", "\n".join([
        "Vdd vdd 0 {vdd}",
        "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r",
        *_bits("d", dac, 7),
        "Xvar vdd vdd vtune 0 varactor",
        ".control", "set num_threads=1", "op", "let vtune_v = v(vtune)", "print vtune_v", ".endc"]),
        needs=("vtune_v",), levels=[], cells=["dac_r2r", "varactor"])
    return measures(text)["vtune_v"]


def start_ic(run: Run, codes: Codes, vtune: float) -> dict[str, float]:
    """Preset voltages. The tank: outp - outn = 50 mV held at the operating point drives the coil's
    DC resistance, so at t = 0 the tank holds an inductor current of some tens of mA and almost no
    voltage: it starts at a differential zero crossing with about its steady amplitude. The bank's
    plates start where the preset code holds them (an on bit's at vss, an off bit's at vdd: they
    settle through 10 kohm otherwise, for tens of ns), vtune at the value given (the loop bench: the
    DAC's DC output, vtune_dc, moved by the shift that the tank's swing gives), and the divider's
    nodes in its reset state (DIVIDER_RESET_IC), and the switch's well nw with its reservoir at
    NW_PRESET_V above vdd (injb follows it through XDIp)."""
    ic = {"xtop.outp": run.vdd + 0.025, "xtop.outn": run.vdd - 0.025, "xtop.vtune": vtune,
          f"{BANK}.nw": run.vdd + NW_PRESET_V}
    for k in range(6):
        level = 0.0 if (codes.bank >> k) & 1 else run.vdd
        ic |= {f"xtop.xosc.xbank.a{k}": level, f"xtop.xosc.xbank.b{k}": level}
    ic |= {node: level * run.vdd for node, level in DIVIDER_RESET_IC.items()}
    return ic


def locked_window(r, vdd: float) -> tuple[float, float]:
    """The window every locked figure of a loop run reads: from the (LAST + 1)-th last rising
    reference edge, LAST nominal reference cycles long. Fails when the run holds fewer edges or the
    window ends after the run."""
    t = r["time"]
    ref_edges = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if len(ref_edges) < LAST + 1:
        raise ValueError(f"the run holds {len(ref_edges)} reference edges, fewer than {LAST + 1}")
    t_from = float(ref_edges[-(LAST + 1)])
    t_to = t_from + LAST * T_REF
    if t_to > t[-1]:
        raise ValueError(f"the window of the last {LAST} cycles ends at {t_to:.4g} s, after the run")
    return t_from, t_to


def figures(r, vdd: float) -> dict[str, float]:
    """wander_ps, spur_dbc, period_pp_ps, fall_period_pp_ps, duty_dev_pct and power_mw over the last
    LAST reference cycles of a loop run (period_pp_ps: the spread of clk_out's periods between its
    rising vdd/2 crossings in that window; fall_period_pp_ps the same between its falling ones;
    duty_dev_pct: each of those rising periods' high time against 50 %, the largest deviation)."""
    t = r["time"]
    delays = meas.phase_offsets(t, r["v(ref)"], r["v(clk_out)"], vdd / 2)
    t_from, t_to = locked_window(r, vdd)
    clk = r["v(clk_out)"]
    periods = 16 * LAST - 1          # clk_out's whole periods that the window holds at least
    return {
        "wander_ps": meas.wander_pp(delays, last=LAST) * 1e12,
        "spur_dbc": meas.spur_dbc(t, clk, F_REF, t_from, LAST),
        "period_pp_ps": meas.period_pp(t, clk, vdd / 2, t_from, t_to, min_periods=periods) * 1e12,
        "fall_period_pp_ps": meas.period_pp(t, clk, vdd / 2, t_from, t_to, min_periods=periods,
                                            edge="fall") * 1e12,
        "duty_dev_pct": meas.duty_dev_pct(t, clk, vdd / 2, t_from, t_to, min_periods=periods),
        "power_mw": meas.power_mw(t, r["i(vdd)"], vdd, t_from, t_to),
    }


DIV_REFD_NODES = ("v(div)", "v(xtop.refd)")   # the divider's output at the top and the detector's clock


def div_refd_offsets(t, v_div, v_refd, vdd: float, t_from: float, t_to: float, count: int = LAST) -> np.ndarray:
    """The locked div edge against refd: for each rising vdd/2 crossing of refd (bbpd's clk, the
    detector's sampling edge) in [t_from, t_to), the time of div's rising vdd/2 crossing nearest it
    less refd's own, in s: positive when div comes later. Fails on a window outside the record, a
    count of refd edges in it other than `count`, or a refd edge with no div rise within half a
    reference cycle of it."""
    refd = meas.crossings(t, v_refd, vdd / 2, "rise")    # each checks its waveform (lengths, NaN, order)
    div = meas.crossings(t, v_div, vdd / 2, "rise")
    t = np.asarray(t, dtype=float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:g} to {t_to:g} s does not lie inside the record "
                         f"({t[0]:g} to {t[-1]:g} s)")
    refd = refd[(refd >= t_from) & (refd < t_to)]
    if refd.size != count:
        raise ValueError(f"{refd.size} rising edges of refd in the window, not {count}")
    if div.size == 0:
        raise ValueError("div has no rising edge in the run")
    k = np.searchsorted(div, refd)
    before = div[np.maximum(k - 1, 0)]
    after = div[np.minimum(k, div.size - 1)]
    nearest = np.where(np.abs(after - refd) < np.abs(before - refd), after, before)
    offset = nearest - refd
    far = np.abs(offset) >= T_REF / 2
    if far.any():
        at = refd[np.flatnonzero(far)[0]]
        raise ValueError(f"no rising edge of div within half a reference cycle of refd's at {at * 1e9:.3f} ns")
    return offset


def div_refd(r, vdd: float) -> np.ndarray:
    """div_refd_offsets over the window of figures (the last LAST reference cycles of the run), from
    the run's v(div) and v(xtop.refd). Fails on a missing vector or too few reference edges."""
    for name in ("time", "v(ref)") + DIV_REFD_NODES:
        if name not in r:
            raise ValueError(f"the run holds no vector {name}")
    t_from, t_to = locked_window(r, vdd)
    return div_refd_offsets(r["time"], r[DIV_REFD_NODES[0]], r[DIV_REFD_NODES[1]], vdd, t_from, t_to)


def stress(r, t_from: float, t_to: float) -> dict:
    """The tank's device stress between t_from and t_to: oxide_max_v, the largest voltage across any
    thin-oxide device (OXIDE_PAIRS), and junction_fwd_v, the largest forward bias of the switch's, the
    well's, the driver's and the bank switches' junctions (JUNCTION_PAIRS), each with the pair
    ("a-b"), the devices and the time that gave it (oxide_pair, oxide_device, oxide_t; the same for
    junction_)."""
    ox = worst_pair(r, OXIDE_PAIRS, t_from, t_to)
    jn = worst_pair(r, JUNCTION_PAIRS, t_from, t_to, signed=True)
    return {"oxide_max_v": ox["value"], "oxide_pair": ox["pair"], "oxide_device": ox["device"],
            "oxide_t": ox["t"], "junction_fwd_v": jn["value"], "junction_pair": jn["pair"],
            "junction_device": jn["device"], "junction_t": jn["t"]}


def injection_offset(t, v_outp, v_outn, v_inj, vdd: float, arrival0: float, last: int | None = LAST) -> np.ndarray:
    """The injection phase offset of each of the last `last` pulses (of every whole pulse if last is
    None), in s: how much later in the tank's cycle the pulse's centre (the mean of inj's rising and
    falling vdd/2 crossings) lands than the zero-pull point, i.e. arrival - arrival0, arrival being
    the centre's time after the tank's last rising differential zero crossing before it. In the
    model's terms it is the tank's advance e over the zero-pull point that the pulse meets."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(v_outp, dtype=float) - np.asarray(v_outn, dtype=float)
    zc = meas.crossings(t, vd, 0.0, "rise")
    centres = pulse_centres(t, v_inj, vdd)
    if last is None:                  # every whole pulse
        last = centres.size
    if last < 1 or centres.size < last:
        raise ValueError(f"{centres.size} whole pulses in the run, fewer than {max(last, 1)}")
    centres = centres[-last:]
    before = np.searchsorted(zc, centres) - 1
    if (before < 0).any():
        raise ValueError("a pulse comes before the tank's first rising zero crossing")
    offset = centres - zc[before] - arrival0
    return (offset + T0 / 2) % T0 - T0 / 2      # the offset within half a tank period either way


def pulse_centres(t, v_inj, vdd: float) -> np.ndarray:
    """The centre (the mean of inj's rising and falling vdd/2 crossings) of every whole pulse of inj
    (a rise with its fall within 0.5 ns)."""
    rises = meas.crossings(t, v_inj, vdd / 2, "rise")
    falls = meas.crossings(t, v_inj, vdd / 2, "fall")
    centres = []
    for r0 in rises:
        k = np.searchsorted(falls, r0)
        if k < falls.size and falls[k] - r0 < 0.5e-9:
            centres.append(0.5 * (r0 + falls[k]))
    return np.asarray(centres)


def delays_before_pulses(t, v_ref, v_outp, v_outn, centres, vdd: float, period: float,
                         window: tuple[int, int] = (4, 1)) -> np.ndarray:
    """The tank's phase before each pulse, as the model's pull scan reads it (onilck/measure/pull.py,
    WINDOW): for the pulse centred at c, the tank's rising differential zero crossings from window[0]
    to window[1] tank periods before c (those within [c - (w0 + 1/2) T, c - (w1 - 1/2) T)), each
    carried on to the period nearest c at the tank's period T, their mean less the last rising
    reference edge before c. One delay a pulse, in s. The crossing under a pulse (the pulse moves it
    and its neighbours by more than the net shift that the model's step gives) is not read; the
    aftermath of the pulse before has settled by then (15 periods on). Fails on a window without a
    crossing, a pulse before the first reference edge, or a window that reaches before the run."""
    t = np.asarray(t, dtype=float)
    c = np.asarray(centres, dtype=float)
    w0, w1 = window
    if not (period > 0 and math.isfinite(period)) or not w0 >= w1 >= 1 or c.ndim != 1 or c.size == 0:
        raise ValueError("delays_before_pulses needs pulses, a positive period and a window w0 >= w1 >= 1")
    vd = np.asarray(v_outp, dtype=float) - np.asarray(v_outn, dtype=float)
    zc = meas.crossings(t, vd, 0.0, "rise")
    refs = meas.crossings(t, v_ref, vdd / 2, "rise")
    out = []
    for centre in c:
        lo, hi = centre - (w0 + 0.5) * period, centre - (w1 - 0.5) * period
        if lo < t[0]:
            raise ValueError(f"the phase window before the pulse at {centre * 1e9:.3f} ns starts before the run")
        k = (zc >= lo) & (zc < hi)
        if not k.any():
            raise ValueError(f"no rising zero crossing of the tank within the window before the pulse at "
                             f"{centre * 1e9:.3f} ns")
        carried = zc[k] + np.round((centre - zc[k]) / period) * period
        before = refs[refs < centre]
        if before.size == 0:
            raise ValueError(f"the pulse at {centre * 1e9:.3f} ns comes before the first reference edge")
        out.append(float(np.mean(carried)) - before[-1])
    return np.asarray(out)


def worst_pair(r, pairs, t_from: float, t_to: float, signed: bool = False) -> dict:
    """The largest difference v(a) - v(b) over the pairs (a, b) or (a, b, device) of saved node names
    (a name "0" is ground) between t_from and t_to: |v(a) - v(b)| (signed False: the voltage across a
    device's oxide or channel, either way) or v(a) - v(b) itself (signed True: a junction's forward
    bias, a the p side). Returns {value, pair ("a-b"), device (the pair's third element, "" if none),
    t (the time point of the worst)}; the first pair of the list wins a tie. Fails on a missing node,
    an empty window, a window outside the run or a NaN."""
    t = np.asarray(r["time"], dtype=float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:g} to {t_to:g} s does not lie inside the run")
    k = (t >= t_from) & (t <= t_to)
    if k.sum() < 2:
        raise ValueError("fewer than 2 time points in the window")
    if not pairs:
        raise ValueError("no node pairs")
    tw = t[k]
    best = {"value": -math.inf, "pair": "", "device": "", "t": math.nan}
    for pair in pairs:
        if len(pair) not in (2, 3):
            raise ValueError(f"a pair is (a, b) or (a, b, device), not {pair!r}")
        a, b = pair[0], pair[1]
        va = 0.0 if a == "0" else np.asarray(r[f"v({a})"], dtype=float)[k]
        vb = 0.0 if b == "0" else np.asarray(r[f"v({b})"], dtype=float)[k]
        diff = np.asarray(va - vb, dtype=float) * np.ones(tw.size)
        if not np.isfinite(diff).all():
            raise ValueError(f"v({a}) - v({b}) holds NaN or infinite values")
        y = diff if signed else np.abs(diff)
        i = int(np.argmax(y))
        if y[i] > best["value"]:
            best = {"value": float(y[i]), "pair": f"{a}-{b}", "device": pair[2] if len(pair) == 3 else "",
                    "t": float(tw[i])}
    return best


def largest_difference(r, pairs, t_from: float, t_to: float, signed: bool = False) -> tuple[float, str]:
    """worst_pair's value and pair ("a-b")."""
    w = worst_pair(r, pairs, t_from, t_to, signed)
    return w["value"], w["pair"]


def dac_codes(r, vdd: float) -> np.ndarray:
    """The DAC code the logic drives at each rising reference edge, read from its bridge outputs."""
    t = r["time"]
    edges = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    k = np.searchsorted(t, edges)
    k = np.minimum(k, t.size - 1)
    return sum((r[f"v(d{b})"][k] > vdd / 2).astype(int) << b for b in range(7))


def advance_steps(delays, last: int = LAST) -> np.ndarray:
    """The tank's advance over its settled phase at each reference edge, from the delays (reference edge
    to the next clk_out edge, one a cycle): advance(n) = settled - delay(n), the settled delay being the
    mean of the last `last`. Delays that wrap a tank period against the settled one are unwrapped."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size < last + 2 or not np.isfinite(d).all():
        raise ValueError(f"need at least {last + 2} finite delays, got {d.size}")
    settled = float(np.mean(d[-last:]))
    advance = settled - d
    return (advance + T0 / 2) % T0 - T0 / 2


def agreement_pct(adv_tr, adv_model) -> float:
    """agree_pct: the largest |theta_transistors(n) - theta_model(n)| over the cycles after the step,
    as a share of the step (the transistors' advance at the first cycle)."""
    a = np.asarray(adv_tr, dtype=float)
    b = np.asarray(adv_model, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size < 2 or not (np.isfinite(a).all() and np.isfinite(b).all()):
        raise ValueError("the two phase responses must be finite 1-D arrays of one length (at least 2)")
    step = a[0]
    if abs(step) < 1e-12:
        raise ValueError(f"the step is {step * 1e12:.3g} ps: too small to compare responses on")
    return float(100 * np.max(np.abs(a - b)) / abs(step))


def first_ref_edge(t_cross0: float, f_free: float, arrival0: float, centre: float, error: float,
                   earliest: float = 0.6e-9) -> float:
    """The reference source's start t_ref0 that makes the first pulse meet the tank `error` early
    (seconds; the tank's advance over the lock point, in the model's sense).

    The tank crosses zero rising at t_cross0 + k/f_free. A pulse at the zero-pull point lands
    arrival0 after a rising crossing; a tank that is `error` early sees the pulse `error` later in
    its cycle. The pulse's centre comes `centre` after the source's start (the source's 50 % point
    and pulse_gen's delay). t_ref0 is the first such start at or after `earliest`."""
    for name, v in (("t_cross0", t_cross0), ("f_free", f_free), ("arrival0", arrival0),
                    ("centre", centre), ("error", error)):
        if not math.isfinite(v):
            raise ValueError(f"{name} is not finite")
    if f_free <= 0:
        raise ValueError("f_free must be positive")
    period = 1 / f_free
    base = t_cross0 + arrival0 + error - centre
    k = math.ceil((earliest - base) / period)
    return base + k * period


def simulate(run: Run, codes: Codes, cycles: int, ic: dict[str, float], t_ref0: float, name: str = "loop",
             tstop: float | None = None, ref_edges=None):
    """Run the loop deck in run.folder/name and return its raw data (ref_edges: body's)."""
    sub = dataclasses.replace(run, folder=run.folder / name)
    sub.folder.mkdir(parents=True, exist_ok=True)
    sub.simulate(name, body(sub, codes, cycles, ic, t_ref0, tstop, ref_edges))
    return raw.read(sub.folder / "loop.raw")


def start_crossing(r, t_from: float = START_RUN_S / 2) -> float:
    """The last rising differential zero crossing of the tank in a start run (the loop deck from the
    same preset codes and voltages with no reference edge), at or after t_from: the tank's phase
    after its start, as the loop run itself starts. Fails with fewer than 3 crossings after t_from
    (the tank not running) or a period among them more than 10 % from their mean."""
    vd = np.asarray(r["v(xtop.outp)"], dtype=float) - np.asarray(r["v(xtop.outn)"], dtype=float)
    zc = meas.crossings(r["time"], vd, 0.0, "rise")
    zc = zc[zc >= t_from]
    if zc.size < 3:
        raise ValueError(f"{zc.size} rising zero crossings of the tank after {t_from:.3g} s in the start run")
    periods = np.diff(zc)
    if np.max(np.abs(periods / periods.mean() - 1)) > 0.1:
        raise ValueError(f"the tank's periods in the start run after {t_from:.3g} s are not settled: "
                         f"{np.round(periods * 1e12, 1).tolist()} ps")
    return float(zc[-1])
