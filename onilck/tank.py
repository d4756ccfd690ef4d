"""Free-running frequency of the LC tank at one bank and DAC code, and sweeps of it.

Each deck holds the tank (circuits/osc.sp: coil, osc_core, bank_inj, varactor), the DAC (dac_r2r,
its bits from DC sources that stand in for the logic, through the DAC's own input inverters), the
bias (bias_beta) and the tank's loads: the CML-to-CMOS buffer (buf_cml2cmos) into the 0.5 pF
distribution load (cap_cmim) and the divide-by-2's clock input (div2_tspc). The injection gate is
held low by a kit inverter. The tank starts with its nodes kick_mv above and below vdd at the
operating point, which drives the coil's DC resistance: at t = 0 the coil holds some tens of mA and
the tank almost no voltage, so it starts at a zero crossing, without the charge kick that a large
voltage .ic gives the varactor's vtune node (whose filter settles in about 30 ns). The frequency is
measured over `cycles` whole cycles between rising differential zero crossings, after `settle`
crossings, at 50 time steps a cycle (10 ps).

From the default start (KICK_MV, no tail preset) the tank is far from its oscillating state: its
amplitude settles in about 1 ns (the first cycles run up to 2.6 % fast at bank 0, DAC 127) and the
tail's step kicks the bias, which takes some 15 ns to recover; 4 settling and 12 measured cycles then
read up to 0.23 % of f (a quarter of a bank step) above the frequency of a 40 ns run's last 16
cycles. sweep() therefore starts each run from presets that the run before it measured (the
amplitude and the tail's mean) and needs only SETTLE and CYCLES; notes/tuning-bench-cost.md has the
comparison. It gives each DAC code's runs after the first to one ngspice process (TankChain on
chain_deck), which reads and expands the kit's libraries once instead of once a run.

Where bank bit 5 is off (codes 0 to 31) the frequency still drifts through a sweep run: the mean
period of cycles 17 to 20 lies up to 0.37 % above that of cycles 5 to 8 (typical;
tools/tuning_settling.py). A run's reading there is the frequency at its window's time, and the
next run's presets, taken at its end, carry the run's length into the next reading. From code 32
up (bit 5 on) those periods agree within 0.01 % at typical and slow (at fast the drift reaches
0.16 % there too). window() gives codes 32 to 63 a window of 2 cycles from crossing 5, centred
on crossing 6 as the 6 cycles from crossing 3 are, and a run that ends there, about a quarter
shorter; codes 0 to 31 and each chain's pilot keep the 6 cycles from crossing 3 and their length,
and read as before (notes/tuning-bench-cost.md has the runs).

coil_q() measures the coil's Q at the run's corner from the coil alone (a short AC deck through
the run's header and cells), for the tuning bench's coil_q figure.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import re
import sys

from onilck.ngspice import Run, Session, SimulationFailed, measures

TANK_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "inj_pair", "dac_r2r", "bias_beta", "buf_cml2cmos",
              "div2_tspc"]
SETTLE = 3        # sweep(): the window starts at this rising crossing (the start is near the steady state)
CYCLES = 6        # sweep(): whole cycles in the window (crossings 3 to 9: centred on crossing 6)
SETTLED_BANK_MIN = 32  # sweep(): from this bank code up (bit 5 on) the short window, window()
SHORT_SETTLE = 5       # the short window: 2 cycles from crossing 5, centred on crossing 6 as the long one
SHORT_CYCLES = 2
SHORT_MARGIN_NS = 0.05
PLAIN_SETTLE = 4  # deck() and point() by default, from the default start
PLAIN_CYCLES = 12
STEP_PS = 10.0
KICK_MV = 25.0    # the start: outp and outn this far above and below vdd at the operating point
F_FLOOR_GHZ = 1.6  # the lowest frequency a run is sized for when nothing bounds it
MARGIN_NS = 0.15
TSTOP_NS = 11.0   # the length other callers of point() get by default (17 crossings at 1.6 GHz)
KICK_LIMITS_MV = (5.0, 100.0)
AMPLITUDE_TOL = 0.03  # a sweep run starting further than this from its end amplitude is run again,
VBN_TOL_V = 1e-3      # or whose bias ends further than this from where it started
HOLD_F = 10e-9        # deck(vtune_hold_ns): the hold's capacitor (3300 times the DAC's filter),
HOLD_OHM = 10.0       # its resistance to vtune,
HOLD_RELEASE_NS = 2.0  # and the time constant of its release (8 tank cycles)


def _bits(prefix: str, code: int, width: int) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{prefix} code {code} out of range")
    return [f"V{prefix}{k} {prefix}{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(width - 1, -1, -1)]


def _circuit(dac: int, bank_sources: list[str]) -> list[str]:
    """The tank, its DAC (its bits at dac), bias and loads, with the bank bits from bank_sources."""
    return [
        "Vdd vdd 0 {vdd}",
        "Xbias vbn vbp vdd 0 bias_beta",
        "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r",
        *_bits("d", dac, 7),
        *bank_sources,
        "Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj kick vtune vbn vdd 0 osc",
        "* the injection gates (the switch's inj, the kick's kick) held low by kit inverters",
        "XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
        "XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
        "XKp kick vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
        "XKn kick vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
        "* the tank's loads: the buffer into 0.5 pF of cap_cmim and the divide-by-2's clock input",
        "Xbuf outp outn clk_out vdd 0 buf_cml2cmos",
        "Xload clk_out 0 cap_cmim w=18.25u l=18.25u",
        "Xd2 clk_out 0 vdd q2 q2b vdd 0 div2_tspc",   # pol at 0 (a load only), rstb at vdd: it runs
    ]


def _kick_v(kick_mv: float) -> str:
    """The start's half difference in volts as the decks write it (6 digits)."""
    if not 0 < kick_mv < 500:
        raise ValueError(f"a start of {kick_mv!r} mV")
    return f"{kick_mv / 1000:.6g}"


def _tail_v(tail_v: float) -> str:
    """The tail preset in volts as the decks write it (6 digits)."""
    if not 0 < tail_v < 2.0:
        raise ValueError(f"a tail preset of {tail_v!r} V")
    return f"{tail_v:.6g}"


def deck(bank: int, dac: int, tstop_ns: float = TSTOP_NS, step_ps: float = STEP_PS,
         settle: int | None = None, cycles: int | None = None, kick_mv: float = KICK_MV,
         period_max_ns: float | None = None, source_stepping: bool = False,
         tail_v: float | None = None, vtune_ic: float | None = None,
         vtune_hold_ns: float | None = None, divider_ic: bool = False) -> str:
    """The deck body for one (bank, DAC) point; prints fghz (over cycles whole cycles after settle),
    t_first_ns (the first rising differential zero crossing), swing_se_v (single-ended peak) and
    idd_ma (mean supply current of tank, bias and DAC).

    kick_mv: the start's half difference (outp at vdd + kick_mv, outn at vdd - kick_mv while the
    operating point is found). period_max_ns (an upper bound on the tank's period): the deck also
    prints a_first_v, the magnitude of the first differential peak (the negative one a quarter
    cycle after the start, the only peak before half that period), and a_end_v, the positive
    differential peak in the last period_max_ns of the run, tail_end_v, the mean of osc_core's tail
    node (xosc.xcore.tail) over that last stretch, vbn_start_v and vbn_end_v, the bias at t = 0
    and its mean over that stretch, and vtune_start_v, vtune at t = 0. tail_v: the tail node is
    held there too while the operating point is found (its mean in the oscillating state: from a
    start at the operating point alone it steps up by about 0.1 V as the tank swings and kicks vbn
    up by some 8 mV through the tail device's gate-drain capacitance, which the bias takes some
    15 ns to recover from, the tank's frequency with it). source_stepping: the operating point is
    found by source stepping at once (ngspice's noopiter, gminsteps=0) instead of after a failed
    direct Newton run and gmin stepping:
    the same solution (within 12 uV at bank 32, DAC 0, typical) in 125 iterations instead of 628.
    vtune_ic: vtune is held there while the operating point is found (in place of the DAC's own
    output), so that the charge the tank's start pumps into it (some mV, which the DAC's filter
    takes about 100 ns to let go of) can be taken off in advance. vtune_hold_ns: vtune is tied
    through HOLD_OHM to a HOLD_F capacitor, which the operating point charges to the DAC's own
    output, until that time, and let go with a time constant of HOLD_RELEASE_NS after it: the
    charge that the tank's start pumps into vtune while its swing and bias settle (up to some
    20 mV, which the DAC's filter, 33 ns, takes about 100 ns to let go of) goes into the capacitor,
    and the release is slow beside a cycle, so that it leaves no step at vtune. From a release at
    12 ns, the window from 24 to 36 ns reads frequencies that stand within 0.003 % of each other's
    ratios in 300 ns runs (fast, 1.14 V, bank 34, four codes at 0 and 100 C; notes/
    drift-budget-supply.md). divider_ic: the divide-by-2's internal node x (xd2.x) is held at 0
    while the operating point is found as well: with ss devices at 1.26 V and 0 C the operating
    point is not found otherwise (gmin and source stepping fail, and ngspice's transient operating
    point runs for minutes: bank 32, DAC 96), the TSPC stage's loop at an undecided level with its
    clock from the buffer near its threshold; the divider is a load here and starts from one state."""
    settle = PLAIN_SETTLE if settle is None else settle
    cycles = PLAIN_CYCLES if cycles is None else cycles
    kick = _kick_v(kick_mv)
    ic = f".ic v(outp)={{vdd+{kick}}} v(outn)={{vdd-{kick}}}"
    if tail_v is not None:
        ic += f" v(xosc.xcore.tail)={_tail_v(tail_v)}"
    if vtune_ic is not None:
        if not 0 <= vtune_ic < 2.0:
            raise ValueError(f"a vtune preset of {vtune_ic!r} V")
        ic += f" v(vtune)={vtune_ic:.6g}"
    if divider_ic:
        ic += " v(xd2.x)=0"
    hold = []
    if vtune_hold_ns is not None:
        if not 0 < vtune_hold_ns < tstop_ns:
            raise ValueError(f"a vtune hold of {vtune_hold_ns!r} ns in a {tstop_ns!r} ns run")
        hold = ["* vtune held at the DAC's output while the tank's start settles, then let go slowly",
                f"Chold vhold 0 {HOLD_F!r}",
                "* a DC path that keeps vhold defined when the operating point steps the sources",
                "Rhold vhold vtune 1e9",
                f"Bhold vtune vhold i = (v(vtune)-v(vhold))/{HOLD_OHM!r}"
                f"*exp(-max(time-{vtune_hold_ns:.6g}n,0)/{HOLD_RELEASE_NS:.6g}n)"]
    lines = [
        *_circuit(dac, _bits("bk", bank, 6)),
        *hold,
        ic,
        ".options method=trap" + (" noopiter gminsteps=0" if source_stepping else ""),
        f".tran {step_ps}p {tstop_ns}n 0 {step_ps}p",
        *_as_meas_lines(_point_measures(tstop_ns, settle, cycles)),
    ]
    if period_max_ns is not None:
        lines += start_measures(tstop_ns, period_max_ns)
    lines.append(".control\nset num_threads=1\n.endc")
    return "\n".join(lines)


def start_measures(tstop_ns: float, period_max_ns: float) -> list[str]:
    """The .meas lines of a_first_v, a_end_v, tail_end_v, vbn_start_v and vbn_end_v (deck's
    docstring) for a run of tstop_ns whose period is at most period_max_ns."""
    return _as_meas_lines(_start_measures(tstop_ns, period_max_ns, "par('v(outp)-v(outn)')"))


# Each measure once, as (name, None, measure) or (name, expression, None) for one derived from those
# before it: deck() writes them as .meas lines, chain_commands() as control commands.
def _point_measures(tstop_ns: float, settle: int, cycles: int) -> list[tuple]:
    late = f"from={0.6 * tstop_ns}n to={tstop_ns}n"
    return [
        ("t_first", None, "when v(outp)=v(outn) rise=1"),
        ("t_first_ns", "t_first*1e9", None),
        ("t_a", None, f"when v(outp)=v(outn) rise={settle}"),
        ("t_b", None, f"when v(outp)=v(outn) rise={settle + cycles}"),
        ("t_a_ns", "t_a*1e9", None),
        ("fghz", f"{cycles}/(t_b-t_a)/1e9", None),
        ("vmax", None, f"max v(outp) {late}"),
        ("vmin", None, f"min v(outp) {late}"),
        ("swing_se_v", "(vmax-vmin)/2", None),
        ("idd", None, f"avg i(vdd) {late}"),
        ("idd_ma", "-idd*1e3", None),
        ("vtune_v", None, f"avg v(vtune) {late}"),
    ]


def _start_measures(tstop_ns: float, period_max_ns: float, diff: str) -> list[tuple]:
    """diff: the differential voltage as the measure reads it (a .meas's par(), a control vector)."""
    if not 0 < period_max_ns < tstop_ns:
        raise ValueError(f"a period bound of {period_max_ns!r} ns in a {tstop_ns!r} ns run")
    end = f"from={tstop_ns - period_max_ns:.6g}n to={tstop_ns:.6g}n"
    return [
        ("a_neg", None, f"min {diff} from=0 to={0.5 * period_max_ns:.6g}n"),
        ("a_first_v", "-a_neg", None),
        ("a_end_v", None, f"max {diff} {end}"),
        ("tail_end_v", None, f"avg v(xosc.xcore.tail) {end}"),
        ("vbn_start_v", None, "find v(vbn) at=0"),
        ("vbn_end_v", None, f"avg v(vbn) {end}"),
        ("vtune_start_v", None, "find v(vtune) at=0"),
    ]


def _as_meas_lines(measures_: list[tuple]) -> list[str]:
    return [f".meas tran {name} " + (f"param='{expr}'" if expr is not None else measure)
            for name, expr, measure in measures_]


POINT_KEYS = ("fghz", "swing_se_v", "idd_ma", "vtune_v", "t_first_ns", "t_a_ns")
START_KEYS = ("a_first_v", "a_end_v", "tail_end_v", "vbn_start_v", "vbn_end_v", "vtune_start_v")


def point(run: Run, bank: int, dac: int, tstop_ns: float = TSTOP_NS, name: str | None = None,
          **kw) -> dict[str, float]:
    """{fghz, swing_se_v, idd_ma, vtune_v, t_first_ns, t_a_ns} at one point, in run.folder (t_a_ns:
    the rising crossing that starts the frequency window), with a_first_v and a_end_v if kw gives
    period_max_ns; raises SimulationFailed. kw: deck's step_ps, settle, cycles, kick_mv,
    period_max_ns, source_stepping, tail_v, vtune_ic. name: the deck's name (default
    tank_bBANK_dDAC)."""
    keys = POINT_KEYS + (START_KEYS if kw.get("period_max_ns") is not None else ())
    log = run.simulate(name or f"tank_b{bank}_d{dac}", deck(bank, dac, tstop_ns, **kw), needs=keys,
                       levels=["osc"], cells=TANK_CELLS)
    return _plausible(measures(log), keys, bank, dac)


def _plausible(found: dict[str, float], keys: tuple[str, ...], bank: int, dac: int) -> dict[str, float]:
    f = found["fghz"]
    if not 0.5 < f < 5.0:
        raise SimulationFailed(f"implausible frequency {f} GHz at bank {bank} DAC {dac}")
    return {k: found[k] for k in keys}


def chain_deck(dac: int) -> str:
    """The deck body of one DAC code's sweep runs in one ngspice process (TankChain): deck()'s
    circuit with the bank bits and the start's presets held by sources that chain_commands sets
    with `alter` before each run, so that no run reads the netlist again.

    deck()'s .ic holds a node at its preset while the operating point is found (ngspice adds 1e10 S
    to the target, or puts the target in the node's row, the target scaled with the sources while
    they are stepped) and lets it go in the transient; here each preset is a B source that pulls
    its node with 1e10 S to a DC source (stepped with the others) at time = 0, the operating point,
    and gives no current after it. Every
    run then has a start preset and a tail preset; a run without them (the chain's pilot) or with
    the default operating-point search is a deck() of its own."""
    presets = [
        "* the start's presets (chain_commands sets the sources): outp, outn and osc_core's tail",
        "* pulled to them while the operating point is found, as .ic does, and let go after it",
        "Vicp icp 0 dc=0",
        "Vicn icn 0 dc=0",
        "Vict ict 0 dc=0",
        "Bicp outp 0 i = (time > 0) ? 0 : 1e10*(v(outp)-v(icp))",
        "Bicn outn 0 i = (time > 0) ? 0 : 1e10*(v(outn)-v(icn))",
        "Bict xosc.xcore.tail 0 i = (time > 0) ? 0 : 1e10*(v(xosc.xcore.tail)-v(ict))",
    ]
    bank_sources = [f"Vbk{k} bk{k} 0 dc=0" for k in range(5, -1, -1)]
    return "\n".join([*_circuit(dac, bank_sources), *presets, ".options method=trap noopiter gminsteps=0"])


def chain_commands(bank: int, vdd: float, tstop_ns: float, kick_mv: float, tail_v: float,
                   period_max_ns: float, step_ps: float = STEP_PS, settle: int = SETTLE,
                   cycles: int = CYCLES) -> list[str]:
    """ngspice's control commands for one run of a chain_deck at bank code `bank`: the bank bits
    (vdd or 0) and the presets set by alter, the transient, and the measures of deck() with
    period_max_ns, over the same windows, printed as a deck's log prints them (the derived figures
    to 6 digits, as .meas param prints them). The run's vectors are destroyed after it."""
    if not 0 <= bank < 64:
        raise ValueError(f"bank code {bank} out of range")
    kick = float(_kick_v(kick_mv))
    all_ = _point_measures(tstop_ns, settle, cycles) + _start_measures(tstop_ns, period_max_ns, "vd")
    derived = [(name, expr) for name, expr, _ in all_ if expr is not None]
    return [
        *[f"alter vbk{k} dc={vdd * ((bank >> k) & 1)!r}" for k in range(5, -1, -1)],
        f"alter vicp dc={vdd + kick!r}",
        f"alter vicn dc={vdd - kick!r}",
        f"alter vict dc={_tail_v(tail_v)}",
        f"tran {step_ps}p {tstop_ns}n 0 {step_ps}p",
        "let vd = v(outp)-v(outn)",
        *[f"meas tran {name} {measure}" for name, expr, measure in all_ if expr is None],
        *[f"let {name} = {expr}" for name, expr in derived],
        "set numdgt=5",
        *[f"print {name}" for name, _ in derived],
        "destroy all",
    ]


def chain_found(text: str, bank: int, dac: int) -> dict[str, float]:
    """What point() with period_max_ns returns, from a chain run's output (checked by the session).
    A singular matrix fails the run: a preset's node that nothing else connects to (a node renamed
    in the cells) is made anew by its B source, held and let go by it alone, where .ic warns that
    the node is missing."""
    if re.search(r"singular matrix", text, re.I):
        raise SimulationFailed(f"a singular matrix at bank {bank} DAC {dac}: "
                               f"{re.search(r'(?im)^.*singular matrix.*$', text)[0].strip()}")
    return _plausible(measures(text), POINT_KEYS + START_KEYS, bank, dac)


class TankChain:
    """One DAC code's sweep runs in one ngspice process (ngspice.Session on chain_deck), its log
    NAME.log in run.folder. point() runs one bank code from the presets given and returns what
    point() with period_max_ns returns; raises SimulationFailed (the process is then best closed:
    a failed run may leave it anywhere)."""

    def __init__(self, run: Run, dac: int, name: str | None = None):
        self.run, self.dac = run, dac
        self.session = Session(run, name or f"tank_chain_d{dac}", chain_deck(dac), levels=["osc"],
                               cells=TANK_CELLS)

    def point(self, bank: int, tstop_ns: float, kick_mv: float, tail_v: float,
              period_max_ns: float, settle: int = SETTLE, cycles: int = CYCLES) -> dict[str, float]:
        keys = POINT_KEYS + START_KEYS
        text = self.session.command(chain_commands(bank, self.run.vdd, tstop_ns, kick_mv, tail_v,
                                                   period_max_ns, settle=settle, cycles=cycles), needs=keys)
        return chain_found(text, bank, self.dac)

    def close(self) -> None:
        self.session.close()


def free_running_ghz(run: Run, bank: int, dac: int, tstop_ns: float = TSTOP_NS) -> float:
    """Free-running frequency in GHz at one (bank code, DAC code) from the default start (KICK_MV,
    no tail preset) over cycles 4 to 16: up to 0.23 % off the steady state at typical (module
    docstring); sweep() is closer."""
    return point(run, bank, dac, tstop_ns)["fghz"]


def window(bank: int) -> tuple[int, int, float]:
    """(settle, cycles, margin_ns) of a sweep run at bank code `bank`: (SHORT_SETTLE, SHORT_CYCLES,
    SHORT_MARGIN_NS) from SETTLED_BANK_MIN up, where the frequency has settled by crossing 5, else
    (SETTLE, CYCLES, MARGIN_NS). Both windows are centred on rising crossing 6."""
    if not 0 <= bank < 64:
        raise ValueError(f"bank code {bank} out of range")
    if bank >= SETTLED_BANK_MIN:
        return SHORT_SETTLE, SHORT_CYCLES, SHORT_MARGIN_NS
    return SETTLE, CYCLES, MARGIN_NS


def tstop_for(f_low_ghz: float | None, settle: int = SETTLE, cycles: int = CYCLES,
              margin_ns: float = MARGIN_NS) -> float:
    """The sweep's transient length (ns): settle + cycles periods of a tank no slower than
    f_low_ghz (F_FLOOR_GHZ if None), which hold settle + cycles rising crossings whatever the phase
    of the first one (it comes half a period after the start), and margin_ns to spare."""
    f = F_FLOOR_GHZ if f_low_ghz is None else f_low_ghz
    if not f > 0:
        raise ValueError(f"a frequency bound of {f_low_ghz!r} GHz")
    if not (settle >= 1 and cycles >= 1 and margin_ns >= 0):
        raise ValueError(f"a window of {cycles!r} cycles from crossing {settle!r}, {margin_ns!r} ns to spare")
    return (settle + cycles) / min(f, 1e3) + margin_ns


def next_kick(kick_mv: float, a_first_v: float, a_end_v: float) -> float:
    """The start for the next run: kick_mv scaled by the amplitude the run ended at over the one
    it began with (the first peak grows in proportion to the start), kept within KICK_LIMITS_MV.
    A peak that is not a positive finite voltage is an error."""
    for name, a in (("first", a_first_v), ("end", a_end_v)):
        if not (isinstance(a, (int, float)) and math.isfinite(a) and a > 0):
            raise SimulationFailed(f"the {name} peak is {a!r} V")
    if not (math.isfinite(kick_mv) and kick_mv > 0):
        raise ValueError(f"a start of {kick_mv!r} mV")
    low, high = KICK_LIMITS_MV
    return min(high, max(low, kick_mv * a_end_v / a_first_v))


def mismatch(found: dict[str, float]) -> float:
    """How far a run began from the amplitude it ended at: a_first_v / a_end_v - 1."""
    return found["a_first_v"] / found["a_end_v"] - 1.0


def started_steady(found: dict[str, float]) -> bool:
    """Whether a run began near the state it ended in: its first peak within AMPLITUDE_TOL of its
    end amplitude, and its bias within VBN_TOL_V of where the operating point put it."""
    return abs(mismatch(found)) <= AMPLITUDE_TOL and abs(found["vbn_end_v"] - found["vbn_start_v"]) <= VBN_TOL_V


def next_tail(found: dict[str, float]) -> float:
    """The tail preset for the next run: this run's tail_end_v, which must lie between 0 and 2 V."""
    v = found["tail_end_v"]
    if not (isinstance(v, (int, float)) and math.isfinite(v) and 0 < v < 2.0):
        raise SimulationFailed(f"the tail's mean is {v!r} V")
    return v


def sweep(run: Run, points, processes: int = 3, chain_type=None) -> dict[tuple[int, int], float]:
    """{(bank, dac): f in GHz} over points, each DAC code's runs in folder run.folder / f'd{dac}'.
    Raises SimulationFailed if any run fails.

    The points of one DAC code (a chain) run in falling bank code order, one after another, and the
    DAC codes side by side (at most `processes` chains at once). Each run starts the tank near its
    oscillating state, so that a few settling cycles do: its start (kick_mv) is the run before it's,
    scaled by that run's end amplitude over its first peak (next_kick), and its tail preset (tail_v)
    is that run's mean tail voltage at its end (next_tail); the chain's first code is run once from
    KICK_MV without a tail preset to learn them (a deck of its own, in the chain's pilot/ subfolder).
    The chain's runs after it go to one ngspice process (TankChain, log tank_chain_dDAC.log), which
    reads the netlist once. A run that did not start near the state it ended in (started_steady) is
    run again from the presets it gives (at most twice; the last one counts, with a line on stderr
    if it still did not). A higher bank code adds capacitance, so the frequency just measured at
    bank code b + 1, less 1 %, bounds the one at b from below: it sizes the transient (tstop_for,
    with the window and margin that window() gives the bank code; the pilot has the long window)
    and the start measures' windows. The operating point is found by source stepping; a run that
    fails (too few crossings where the bank is not monotone, or no operating point) is run again as
    a deck of its own (subfolder bBANK/, again1/ and again2/ below it for repeats) at the floor's
    length (tstop_for(None)) with the default operating-point search, and the chain goes on in a new
    process (log tank_chain_dDAC_N.log). chain_type: the class of the chain's process (TankChain if None;
    tools/tuning_settling.py gives one whose runs go on longer)."""
    chain_class = TankChain if chain_type is None else chain_type
    points = list(dict.fromkeys((int(b), int(d)) for b, d in points))
    chains: dict[int, list[int]] = {}
    for b, d in points:
        chains.setdefault(d, []).append(b)

    def chain(dac):
        banks = sorted(chains[dac], reverse=True)
        chain_run = dataclasses.replace(run, folder=run.folder / f"d{dac}")
        pilot = point(dataclasses.replace(chain_run, folder=chain_run.folder / "pilot"), banks[0], dac,
                      tstop_for(None), settle=SETTLE, cycles=CYCLES, kick_mv=KICK_MV,
                      period_max_ns=1.0 / F_FLOOR_GHZ, source_stepping=True)
        kick, tail = next_kick(KICK_MV, pilot["a_first_v"], pilot["a_end_v"]), next_tail(pilot)
        bound = 0.99 * pilot["fghz"]
        found, tank, restarts = {}, None, 0
        try:
            for bank in banks:
                settle, cycles, margin = window(bank)
                for attempt in range(3):
                    if tank is None:
                        tank = chain_class(chain_run, dac,
                                           f"tank_chain_d{dac}" + (f"_{restarts}" if restarts else ""))
                    try:
                        got = tank.point(bank, tstop_for(bound, settle, cycles, margin), kick, tail, 1.0 / bound,
                                         settle=settle, cycles=cycles)
                    except SimulationFailed:
                        tank.close()
                        tank, restarts = None, restarts + 1
                        sub = chain_run.folder / f"b{bank}" / (f"again{attempt}" if attempt else "")
                        got = point(dataclasses.replace(chain_run, folder=sub), bank, dac,
                                    tstop_for(None, settle, cycles, margin),
                                    settle=settle, cycles=cycles, kick_mv=kick, tail_v=tail,
                                    period_max_ns=1.0 / F_FLOOR_GHZ)
                    kick, tail = next_kick(kick, got["a_first_v"], got["a_end_v"]), next_tail(got)
                    if started_steady(got):
                        break
                else:
                    print(f"tank.sweep: bank {bank} DAC {dac} did not start near its steady state in three runs "
                          f"(first peak {mismatch(got):+.1%} off its end amplitude, vbn moved "
                          f"{1e3 * (got['vbn_end_v'] - got['vbn_start_v']):+.2f} mV); the last run counts",
                          file=sys.stderr)
                found[(bank, dac)] = got["fghz"]
                bound = 0.99 * got["fghz"]
        finally:
            if tank is not None:
                tank.close()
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


# ---- The coil's Q at the run's corner ----------------------------------------------------------
# The coil alone (its cell as the run simulates it: circuits/coil.sp, whose R follows the header's
# .param coil_q), its centre tap at vdd, a 1 A AC current into outp and out of outn: the
# differential impedance Z = v(outp) - v(outn) at COIL_F_HZ, and Q = Im(Z) / Re(Z). The same
# measure as benches/blocks/tank.sp's coil_q_2ghz. The shunt capacitance (30 fF an end) is in Z, so
# Q reads about 0.6 % under w*L/R = coil_q.
COIL_F_HZ = 2.0e9
COIL_Q_LIMITS = (1.0, 100.0)   # a Q outside these is not a coil's: a wrong deck or a wrong reading
COIL_KEYS = ("coil_zr", "coil_zi")


def coil_q_body(f_hz: float = COIL_F_HZ) -> str:
    """The deck's body for coil_q (after the run's header and cells): an AC run of five points
    from 0.9 f to 1.1 f, Re and Im of the differential impedance at f."""
    if not 1e8 < f_hz < 1e11:
        raise ValueError(f"a frequency of {f_hz!r} Hz")
    f = f"{f_hz:.9g}"
    return "\n".join([
        "* the coil alone: centre tap at vdd, 1 A AC into outp and out of outn",
        "Vdd vdd 0 {vdd}",
        "Xcoil cp cn vdd 0 coil",
        "Iq cn cp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 5 {0.9 * f_hz:.9g} {1.1 * f_hz:.9g}",
        "let zd = v(cp) - v(cn)",
        "let zdr = real(zd)",
        "let zdi = imag(zd)",
        f"meas ac coil_zr find zdr at={f}",
        f"meas ac coil_zi find zdi at={f}",
        ".endc",
    ])


def coil_q_from_log(text: str) -> float:
    """Q = Im(Z) / Re(Z) from the log of coil_q_body's run. SimulationFailed if either measure is
    missing, failed or not a number, if Re(Z) or Im(Z) is not positive (not an inductive coil with
    loss), or if Q falls outside COIL_Q_LIMITS."""
    for key in COIL_KEYS:
        if re.search(rf"(?im)^\s*{key}\s*=\s*failed|measure\s+{key}\b.*failed", text):
            raise SimulationFailed(f"coil: measure {key} failed")
    found = measures(text)
    missing = [k for k in COIL_KEYS if k not in found]
    if missing:
        raise SimulationFailed(f"coil: no {', '.join(missing)} in the log")
    zr, zi = found["coil_zr"], found["coil_zi"]
    if not (math.isfinite(zr) and math.isfinite(zi) and zr > 0 and zi > 0):
        raise SimulationFailed(f"coil: Z = {zr!r} + j{zi!r} ohm is not an inductor with loss")
    q = zi / zr
    if not COIL_Q_LIMITS[0] < q < COIL_Q_LIMITS[1]:
        raise SimulationFailed(f"coil: Q = {q:.6g} is outside {COIL_Q_LIMITS}")
    return q


def coil_q(run: Run, f_hz: float = COIL_F_HZ, name: str = "coil_q") -> float:
    """The coil's Q at f_hz, measured in this run (one short AC deck, NAME.sp in the run's folder,
    through the run's header and cells): coil_q_body, read by coil_q_from_log."""
    text = run.simulate(name, coil_q_body(f_hz), needs=COIL_KEYS, levels=[], cells=["coil"])
    return coil_q_from_log(text)


POINTS_FILE = "tuning_points.csv"   # the tuning bench's per-code table, in its run folder
POINTS_HEADER = ("bank", "dac", "f_ghz")


def write_points(freqs: dict[tuple[int, int], float], path) -> None:
    """The tuning bench's per-code table: one line a (bank, dac) point, bank then DAC rising, with
    its frequency in GHz (as measured: the bench's figures come from the same values). Every value
    must be finite and positive."""
    from pathlib import Path
    rows = []
    for (bank, dac), f in sorted(freqs.items()):
        f = float(f)
        if not (math.isfinite(f) and f > 0):
            raise ValueError(f"bank {bank} DAC {dac}: frequency {f!r}")
        rows.append(f"{int(bank)},{int(dac)},{f:.9g}")
    if not rows:
        raise ValueError("no tuning points to write")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(",".join(POINTS_HEADER) + "\n" + "\n".join(rows) + "\n")


def read_points(path) -> dict[tuple[int, int], float]:
    """{(bank, dac): f in GHz} from a table write_points wrote. A missing file, another header, a
    short or non-numeric line, a repeated point or a frequency that is not finite and positive is
    an error."""
    from pathlib import Path
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(c.strip() for c in lines[0].split(",")) != POINTS_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(POINTS_HEADER)}")
    out: dict[tuple[int, int], float] = {}
    for n, line in enumerate(lines[1:], start=2):
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != 3:
            raise ValueError(f"{path}:{n}: {len(cells)} fields, not 3")
        try:
            bank, dac, f = int(cells[0]), int(cells[1]), float(cells[2])
        except ValueError as error:
            raise ValueError(f"{path}:{n}: {error}") from None
        if not (0 <= bank < 64 and 0 <= dac < 128):
            raise ValueError(f"{path}:{n}: bank {bank} or DAC {dac} out of range")
        if not (math.isfinite(f) and f > 0):
            raise ValueError(f"{path}:{n}: frequency {f!r}")
        if (bank, dac) in out:
            raise ValueError(f"{path}:{n}: bank {bank} DAC {dac} repeated")
        out[(bank, dac)] = f
    if not out:
        raise ValueError(f"{path}: no points")
    return out


def main(argv: list[str] | None = None) -> int:
    """`python3 -m onilck.tank --corner C [--tstop NS --settle N --cycles N] BANK,DAC ...`: point()
    from the default start at each point (folders build/run/C/tank_points/bBANK_dDAC), one line each:
    bank, DAC and fghz. The defaults, a 40 ns run measured over crossings 45 to 61 (17 to 38 ns
    from 2.6 down to 1.6 GHz), give the steady state that the sweep's short runs are compared
    with (notes/tuning-bench-cost.md)."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--tstop", type=float, default=40.0)
    parser.add_argument("--settle", type=int, default=45)
    parser.add_argument("--cycles", type=int, default=16)
    parser.add_argument("--processes", type=int, default=2)
    parser.add_argument("points", nargs="+")
    args = parser.parse_args(argv)
    try:
        pts = [tuple(int(x) for x in p.split(",")) for p in args.points]
        if any(len(p) != 2 for p in pts):
            raise ValueError("a point is BANK,DAC")
        base = Run.here(args.corner)
        base = dataclasses.replace(base, folder=base.folder / "tank_points")

        def one(p):
            sub = dataclasses.replace(base, folder=base.folder / f"b{p[0]}_d{p[1]}")
            return p, point(sub, p[0], p[1], args.tstop, settle=args.settle, cycles=args.cycles)["fghz"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.processes)) as pool:
            found = list(pool.map(one, pts))
    except (SimulationFailed, ValueError) as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1
    for (bank, dac), f in found:
        print(f"bank {bank} dac {dac} fghz {f:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
