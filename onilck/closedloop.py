"""The logic (rtl/onilck_ctrl.sv) closed around the model of the pulled oscillator (onilck.model).

cocotb 2.x with Icarus. One coroutine (closed_loop, below) makes the 125 MHz reference (clk, 8 ns),
steps the model once a reference cycle and drives the logic's inputs from it:

- the pulse at edge n is injected when inj_en, as the logic drove it just before edge n, allows it
  (the analog takes inj_en while the reference is low), with the bank and DAC codes the logic drives
  after edge n;
- bb for the phase before pulse n (Oscillator.bb at the ztrim driven after edge n) is driven 1.3 ns
  after edge n (the analog samples it at refd, 0.81 to 1.64 ns after the edge over the trim codes
  and corners) and held until the next decision, so the logic reads it at edge n + 1;
- div's rising edges come from the model's div advance L (Oscillator.div_advance unwrapped: theta minus
  the divider's alignment): edge j at j T_ref + 1.3 ns - L. Edges are emitted by index, so that when L
  drifts over a whole reference cycle (injection off) edges slip and none is lost or doubled. While
  div_rst is high the divider is held and no edge comes;
- div_rst's release is retimed to the next rising reference edge: when the logic drives div_rst low
  after edge n, the model's divider aligns (Oscillator.align_divider) at edge n + 1, before that
  edge's decision;
- reference loss: clk stops (held low) for L cycles while the model steps on with ref=False (no
  pulse, the tank free-running) and div goes on; the reference comes back phase_s later than the old
  one would have (Oscillator.shift_reference).

Every cycle after the reset's release, every output bit is checked for X or Z (reset_unknowns).

Python API (usable from another script, e.g. the model bench at each corner):

    results = closedloop.run(params, scenario, workdir)

params is an onilck.model.Params; scenario a dict with "kind" and its inputs (below); workdir a
folder for the build and the run (the logic is compiled once per workdir; one vvp run per scenario).
Every scenario takes "seed" (default 1: the model's noise and the start phase) and "max_cycles".
Returned dicts always hold "reset_unknowns", "cycles" and "trace" (one entry a reference cycle:
n, state, bank, dac, code (the tracker's fractional code in LSB), ztrim, inj, bb, locked, e_ps (the
phase the next pulse meets, against the zero-pull point), advance_ps (div's advance)).

Scenarios:
- coldstart: reset to locked. Inputs: max_cycles (default 5000), after (cycles run on after lock for
  the phase statistics, default 1500). Returns coldstart_us (reset release to `locked` rising, None if
  never), cal_fail, locked, state, bank, dac, ztrim, flags (register FLAGS), offset_mean_ps and
  offset_spread_ps (mean and standard deviation of e over the `after` cycles past lock: the
  injection phase offset after calibration and drift tracking).
- relock: cold start to lock, settle, then for each phase of "phases_s" (at least 16 for the
  specification's row) a reference loss of "loss_cycles" cycles and the return at that phase; the
  next loss comes after "between" cycles (default 600) once locked again. Returns relock_cycles (one
  a phase: the reference cycles from the first returning edge until |e - e_before| <= 3 ps for good,
  e_before the mean of e over the 32 cycles before the loss; over the `between` cycles after the
  return), worst, relocked (the logic's `locked` back within between + 2000 cycles, one a phase),
  lock_again_cycles (cycles from the first returning edge to `locked`).
- drift_step: starts straight in drift tracking (CTRL.track_start) at "bank" and "dac" (default: the
  bank nearest f_0 at DAC 64 and the DAC code of the steepest varactor gain there), with the
  tracker's code preset to the middle of that LSB (dac + 1/2, through DAC_FRAC) and the law offset
  so that the tank free-runs at 16 f_ref there; after "settle" cycles (default 3000) a square wave
  of free-running frequency of "step_lsb" LSBs of the law's gain there (default 1/16), "periods"
  (default 5) periods of 2 x "half" cycles (default 3000): 10 steps, 33000 cycles, 10 to 15 s of CPU.
  Returns drift_bw_hz, the averaged responses (code_response, phase_response_ps), cancel_lsb (the
  mean code change that cancels a step, from the law), settled (the response's mean over the last
  tenth of a step, in units of cancel_lsb) and steps_settled (that figure for each step).
  Method: each half period is a step; the tracker's code over it, minus its mean over the 256
  cycles before the step, divided by the code change that cancels the step (from the law at the code
  before it: f(bank, c0 + x) (1 + r + s) = f(bank, c0) (1 + r)), is averaged over the steps (a
  falling step counts with its sign turned, by the division). The response must settle within
  DRIFT_SETTLE_TOL (15 %) of 1, the full cancellation; its -3 dB frequency against 1 is drift_bw_from.
  Why the middle of an LSB: the DAC's sigma-delta dithers the LSB, and with the code's fraction near
  0 its carries kick the tank one way every few tens of cycles, near 1 the other way; the kicks skew
  the phase's distribution, the decisions hold its median at the zero, so its mean (and the pull)
  moves with the fraction. A 1/16 LSB step across an integer code changed that skew and the code
  settled at 1.26 to 1.34 (typical) or 0.82 (fast) of the cancelling change; from the middle of the
  LSB it settles within about 10 % of it.
- ramp: cold start to lock, then the free-running frequency ramps by "ramp_rel" (relative, default
  +0.003: a stand-in for the drift over 0 to 100 C until the model bench measures it) over
  "ramp_cycles" (default 250000) cycles and stays there for "after" cycles. Returns kept_lock (locked
  held throughout and no loss of lock), worst_offset_ps (largest |e - e_lock| during the ramp),
  dac_before, dac_after.
- lossoflock: cold start to lock, then a step of free-running frequency of "step_rel" (default 0.02,
  past the pull range) held for "hold" cycles (default 3000). Returns lost (locked fell),
  lost_at_cycle, flags, state_after.
- registers: reset, then the register port: reset values, write and read back of every read-write
  register, the read-only ones, a bank, DAC and ztrim override reaching the outputs. Returns a
  list of (check, ok, detail) in "checks".
"""

from __future__ import annotations

import dataclasses
import json
import math
import os
import shutil
import sys
import types
from pathlib import Path

import numpy as np

from . import model as m

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sync2.sv", "freq_count.sv", "bank_search.sv", "drift_track.sv", "zero_cal.sv",
       "lock_detect.sv", "ref_loss.sv", "ctrl_regs.sv", "ctrl_seq.sv", "onilck_ctrl.sv"]
TOP = "onilck_ctrl"
T_REF_PS = 8000
BB_DELAY_PS = 1300      # bb driven this long after the reference edge
DIV_DELAY_PS = 1300     # div's designed edge after the reference edge
F_BITS = 8              # onilck_ctrl's F
RESET_CYCLES = 3
KINDS = ("coldstart", "relock", "drift_step", "ramp", "lossoflock", "registers")
DRIFT_SETTLE_TOL = 0.15   # the drift step's response must settle within this of the full cancellation
OUTPUTS = ("bank", "dac", "ztrim", "inj_en", "div_rst", "locked", "ref_lost", "cal_fail", "reg_rdata")
INPUTS = ("clk", "rst_n", "div", "bb", "reg_we", "reg_addr", "reg_wdata")

# Register addresses (docs/logic.md)
CTRL, BANK, DAC, ZTRIM, GAIN_PULL, GAIN_FAST, GAIN_MED, GAIN_SLOW = range(8)
STATUS, BANK_RD, DAC_RD, ZTRIM_RD, FLAGS, FCOUNT_LO, FCOUNT_HI, ID = range(8, 16)
DAC_FRAC, GAIN_ZCAL, FRAC_RD = 0x10, 0x11, 0x12
S_LOCKED = 9


class ShiftedLaw:
    """The corner's frequency law with a relative offset of the free-running frequency (the
    harness's step and ramp): f = law.f_hz(bank, dac) * (1 + rel)."""

    def __init__(self, law: m.CapLaw, rel: float = 0.0):
        self.base = law
        self.rel = float(rel)

    def f_hz(self, bank, dac):
        return self.base.f_hz(bank, dac) * (1.0 + self.rel)

    def gain_hz_per_lsb(self, bank, dac):
        return self.base.gain_hz_per_lsb(bank, dac) * (1.0 + self.rel)


def steepest_code(law: m.CapLaw, bank: int) -> int:
    """The DAC code of the largest |df/dcode| at this bank code (1..126)."""
    gains = [abs(law.gain_hz_per_lsb(bank, c)) for c in range(1, 127)]
    return 1 + int(np.argmax(gains))


def nearest_trim(params: m.Params) -> int:
    """The trim code whose detector zero lies nearest the zero-pull point (what the calibration
    reaches within a code), so that drift tracking starts there with d = P(z) near 0."""
    return int(np.argmin([abs(params.zero_s(c)) for c in range(32)]))


def nearest_bank(law: m.CapLaw, dac: int = 64) -> int:
    return int(np.argmin([abs(law.f_hz(b, dac) - m.F0) for b in range(64)]))


# ---------------------------------------------------------------------------------------------
# The Python side: build once per workdir, one vvp run per scenario
# ---------------------------------------------------------------------------------------------

def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:  # a check that cannot run fails
        raise RuntimeError("cocotb (cocotb_tools) is not installed: pip install -r requirements.txt") from exc
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed")
    return get_runner("icarus")


def build(workdir: Path, rtl_dir: Path | None = None) -> Path:
    """Compile onilck_ctrl for Icarus into workdir/sim_build (once: skipped when it is there and
    newer than every RTL file)."""
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    workdir = Path(workdir)
    build_dir = workdir / "sim_build"
    sources = [rtl_dir / f for f in RTL]
    for s in sources:
        if not s.is_file():
            raise FileNotFoundError(f"RTL source missing: {s}")
    vvp = build_dir / "sim.vvp"
    if vvp.is_file() and vvp.stat().st_mtime > max(s.stat().st_mtime for s in sources):
        return build_dir
    _runner().build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                    timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=workdir / "build.log")
    return build_dir


def run(params: m.Params, scenario: dict, workdir: Path, rtl_dir: Path | None = None) -> dict:
    """Run one scenario (see the module's docstring) of the logic closed around the model."""
    if not isinstance(params, m.Params):
        raise TypeError("params must be an onilck.model.Params")
    if not isinstance(scenario, dict) or scenario.get("kind") not in KINDS:
        raise ValueError(f"scenario must be a dict whose kind is one of {KINDS}: {scenario!r}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = build(workdir, rtl_dir)
    name = scenario.get("name", scenario["kind"])
    case = workdir / f"{name}.case.json"
    out = workdir / f"{name}.result.json"
    out.unlink(missing_ok=True)
    case.write_text(json.dumps({"params": params.to_dict(), "scenario": scenario}))
    env = {"ONILCK_CASE": str(case), "ONILCK_RESULT": str(out),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    # cocotb's runner sets the simulator's PYTHONPATH from sys.path (over extra_env), and the test
    # runs in workdir: the project's root must be on sys.path as an absolute path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    _runner().test(test_module="onilck.closedloop", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                   build_dir=build_dir,
                   test_dir=workdir, extra_env=env, results_xml=str(workdir / f"{name}.xml"),
                   log_file=workdir / f"{name}.log", seed=int(scenario.get("seed", 1)))
    if not out.is_file():
        raise RuntimeError(f"the {name} run wrote no result (see {workdir / (name + '.log')})")
    result = json.loads(out.read_text())
    if "error" in result:
        raise RuntimeError(f"the {name} run failed: {result['error']}")
    return result


def drift_bw_from(response, tol: float = DRIFT_SETTLE_TOL, f_max: float = m.F_REF / 2) -> float:
    """-3 dB frequency (Hz) of the drift loop from its step response y[n], sampled once a reference
    cycle and normalised to the full cancellation of the step (1). The response must settle: the
    mean of its last tenth within tol of 1 (ValueError otherwise). onilck.model.bandwidth_from_step
    takes the -3 dB point; a first-order response y[n] = 1 - (1 - a)^(n+1) gives
    onilck.model.bandwidth_hz(a)."""
    try:
        y = np.asarray(response, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the step response is not an array of numbers") from None
    if y.ndim != 1 or y.size < 64 or not np.isfinite(y).all():
        raise ValueError("the step response must be at least 64 finite samples")
    try:
        return m.bandwidth_from_step(y, f_max=f_max, settle_tol=tol)
    except ValueError as exc:
        raise ValueError(f"{exc} (of the cancelling code change): the loop did not follow the step") from None


def cancel_lsb(law: m.CapLaw, bank: int, code: float, rel: float, step_rel: float) -> float:
    """The code change x that cancels a relative step step_rel of the free-running frequency at the
    code: law.f(bank, code + x) (1 + rel + step_rel) = law.f(bank, code) (1 + rel), by bisection
    within 8 LSB (ValueError if the law cannot cancel it there)."""
    want = law.f_hz(bank, code) * (1 + rel) / (1 + rel + step_rel)

    def err(x):
        return law.f_hz(bank, min(max(code + x, law.dac_codes[0]), law.dac_codes[-1])) - want

    lo, hi = -8.0, 8.0
    if err(lo) * err(hi) > 0:
        raise ValueError(f"the law cannot cancel a step of {step_rel:.3g} within 8 LSB of code {code:.3f}")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if (err(mid) > 0) == (err(hi) > 0):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------------------------
# The cocotb side
# ---------------------------------------------------------------------------------------------

try:
    import cocotb
    from cocotb.triggers import Timer
except ImportError:  # the Python API above still imports; run() then fails in _runner()
    cocotb = None


def _int(sig) -> int | None:
    v = sig.value
    if not v.is_resolvable:
        return None
    return int(v)


def _reader(sig):
    """A function of no argument that reads sig as _int(sig) does, for the signals read every
    cycle: the simulator's bit string taken straight from the handle (cocotb's own get() wraps it
    in a Logic or LogicArray first, which costs more than the rest of the read), converted when it
    holds only 0 and 1 (int(bits, 2), what to_unsigned gives); any other string goes through
    _int(sig). Without that handle (another cocotb) it is _int(sig)."""
    try:
        raw = sig._handle.get_signal_val_binstr
    except AttributeError:
        return lambda: _int(sig)

    def read():
        bits = raw()
        if not bits.strip("01"):
            return int(bits, 2)
        return _int(sig)
    return read


class Loop:
    """The reference, the model and the logic's inputs, one reference cycle a step."""

    def __init__(self, dut, params: m.Params, seed: int, law_rel: float = 0.0, theta_s=None,
                 bank: int = 32, dac: int = 64):
        self.dut = dut
        self.law = ShiftedLaw(params.law, law_rel)
        self.p = dataclasses.replace(params, law=self.law)
        rng = np.random.default_rng(seed + 1000)
        theta = float(rng.uniform(-m.T_REF / 2, m.T_REF / 2)) if theta_s is None else theta_s
        self.osc = m.Oscillator(self.p, bank, dac, theta_s=theta, seed=seed)
        self.n = 0
        self.t = 0                 # ps, time of edge n
        self.ref_on = True
        self.released = False
        self.unknowns = 0
        self.trace = []
        self.next_j = None         # index of the next div edge to emit
        self.div_rst_prev = 1
        self.align_next = False
        self.reg_ops = []          # (cycle, 'w'|'r'|'a', addr, data)
        self._ops_at = {}          # the same ops by cycle, in the order made
        self.reads = {}
        self.bb = 0
        self._handles = {name: getattr(dut, name) for name in OUTPUTS}
        self._inputs = types.SimpleNamespace(**{name: getattr(dut, name) for name in INPUTS})
        self._readers = [(name, _reader(self._handles[name])) for name in OUTPUTS]
        self._read_inj = _reader(self._handles["inj_en"])
        try:
            self._read_state = _reader(dut.u_seq.state)
            self._read_code = _reader(dut.u_trk.code)
        except AttributeError:
            self._read_state = self._read_code = None
        self._timers = {}          # one Timer a delay in ps, awaited again and again
        # what the harness last drove on bb and reg_we: a write of the same value changes no
        # input of the logic, and is left out (with the wait for its time, if nothing else is then)
        self._bb_driven = None
        self._we_driven = None

    def _wait(self, ps: int):
        """Timer(ps, "ps"), made once for each delay."""
        timer = self._timers.get(ps)
        if timer is None:
            timer = self._timers[ps] = Timer(ps, "ps")
        return timer

    def _advance_ps(self) -> float:
        return (self.osc.theta - self.osc.k_div * m.T0) * 1e12

    async def start(self):
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.div.value = 0
        d.bb.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        self._bb_driven = self._we_driven = 0
        await Timer(1000, "ps")
        self.t = 2000
        await Timer(1000, "ps")

    def outputs(self) -> dict:
        """{name: value} of every output, None where any bit is X or Z."""
        return {name: read() for name, read in self._readers}

    async def cycle(self, phase_s: float | None = None):
        """One reference cycle from edge n (at self.t) to edge n + 1. phase_s: the reference
        returns at this edge, phase_s later than the old one would have come."""
        d = self._inputs                  # the logic's inputs (handles looked up once)
        now = self.t
        # register port: ops for this edge were set up at the previous falling edge
        inj = self._read_inj() if self.ref_on else 0
        if self.ref_on:
            d.clk.value = 1
        await self._wait(1)
        out = self.outputs()              # every output once, 1 ps after the edge
        if self.released:
            self.unknowns += sum(v is None for v in out.values())
        bank = out["bank"] or 0
        dac = out["dac"] or 0
        ztrim = m.ZMID if out["ztrim"] is None else out["ztrim"]
        div_rst = 1 if out["div_rst"] is None else out["div_rst"]
        if phase_s is not None:
            self.osc.shift_reference(phase_s)
        if self.ref_on and self.align_next:
            self.osc.align_divider()
            self.align_next = False
            self.next_j = None
        if self.ref_on and self.div_rst_prev == 1 and div_rst == 0:
            self.align_next = True          # the analog releases the divider at the next edge
        self.div_rst_prev = div_rst if self.ref_on else self.div_rst_prev
        for op in self._ops_at.get(self.n, ()):
            if op[1] == "r":
                self.reads[op[2]] = out["reg_rdata"]
        if self.ref_on:
            self.bb = self.osc.bb(ztrim)
        e_before = self.osc.e
        advance = self._advance_ps()
        self.osc.step(bool(inj) and self.ref_on, bank, dac, ref=self.ref_on)
        state = self._read_state() if self._read_state else None
        code = self._read_code() if self._read_code else None
        if state is None or code is None:
            state, code = -1, float("nan")
        else:
            code = code / 2 ** F_BITS
        self.trace.append({"n": self.n, "state": state, "bank": bank, "dac": dac, "code": code,
                           "ztrim": ztrim, "inj": int(bool(inj)) if self.ref_on else 0,
                           "bb": self.bb, "locked": out["locked"] or 0, "ref": int(self.ref_on),
                           "e_ps": e_before * 1e12, "advance_ps": advance})
        # events of this cycle: bb, clk low, register port set-up for the next edge, div edges
        # (a write of the value an input already has is left out: bb unchanged, reg_we low with no
        # port operation for the next edge)
        events = []
        if self.ref_on:
            if self.bb != self._bb_driven:
                events.append((now + BB_DELAY_PS, "bb", self.bb))
            events.append((now + T_REF_PS // 2, "clk", 0))
        ops = self._ops_at.get(self.n + 1, ())
        if ops or self._we_driven != 0:
            events.append((now + T_REF_PS // 2 + 1, "regs", ops))
        if self.n == RESET_CYCLES - 1:
            events.append((now + T_REF_PS // 2 + 2, "rst", 1))
        # div edges up to the next reference edge, from the advance after this step
        end = now + T_REF_PS
        if div_rst and not self.align_next:
            self.next_j = None
        else:
            advance_ps = self._advance_ps()
            if self.next_j is None:
                self.next_j = math.ceil((now + 2 - DIV_DELAY_PS + advance_ps) / T_REF_PS)
            while True:
                te = self.next_j * T_REF_PS + DIV_DELAY_PS - advance_ps
                if te >= end:
                    break
                te = max(int(round(te)), now + 2)
                events.append((te, "div", 1))
                events.append((min(te + T_REF_PS // 2, end - 1), "div", 0))
                self.next_j += 1
        events.sort(key=lambda x: x[0])
        at = now + 1
        for te, what, val in events:
            te = max(te, at)
            if te > at:
                await self._wait(te - at)
                at = te
            if what == "bb":
                d.bb.value = val
                self._bb_driven = val
            elif what == "clk":
                d.clk.value = 0
            elif what == "div":
                d.div.value = val
            elif what == "rst":
                d.rst_n.value = 1
                self.released = True
            elif what == "regs":
                d.reg_we.value = 0
                self._we_driven = 0
                for op in val:
                    d.reg_addr.value = op[2]
                    if op[1] == "w":
                        d.reg_we.value = 1
                        self._we_driven = 1
                        d.reg_wdata.value = op[3]
        if end > at:
            await self._wait(end - at)
        self.t = end
        self.n += 1

    def write(self, cycle: int, addr: int, data: int):
        """Write data to the register at addr on edge `cycle` (at the earliest the next edge)."""
        cycle = self._free(max(cycle, self.n + 1), 1)
        self._op((cycle, "w", addr, data))
        return cycle

    def _op(self, op: tuple) -> None:
        self.reg_ops.append(op)
        self._ops_at.setdefault(op[0], []).append(op)

    def _free(self, cycle: int, span: int) -> int:
        """The first edge from `cycle` on with no port operation in the `span` edges from it."""
        busy = {o[0] for o in self.reg_ops}
        while any(c in busy for c in range(cycle, cycle + span)):
            cycle += 1
        return cycle

    def read(self, cycle: int, addr: int) -> int:
        """The address is set for edge `cycle` (at the earliest the next edge); the register's
        value is in self.reads[addr] once edge cycle + 1 has passed. Returns that edge."""
        cycle = self._free(max(cycle, self.n + 1), 2)
        self._op((cycle, "a", addr, 0))
        self._op((cycle + 1, "r", addr, 0))
        return cycle + 1


async def _until_locked(loop: Loop, max_cycles: int) -> int | None:
    while loop.n < max_cycles:
        await loop.cycle()
        if loop.trace[-1]["locked"]:
            return loop.n - 1
        if loop.trace[-1]["state"] == 11:   # FAIL
            return None
    return None


async def _read_reg(loop: Loop, addr: int) -> int | None:
    loop.reads.pop(addr, None)
    last = loop.read(loop.n, addr)
    while loop.n <= last:
        await loop.cycle()
    return loop.reads.get(addr)


def _e(loop: Loop, k0: int, k1: int) -> np.ndarray:
    return np.array([r["e_ps"] for r in loop.trace[k0:k1]])


async def _coldstart(loop: Loop, sc: dict) -> dict:
    max_cycles = int(sc.get("max_cycles", 5000))
    after = int(sc.get("after", 1500))
    at = await _until_locked(loop, max_cycles)
    res = {"coldstart_us": None if at is None else (at - RESET_CYCLES + 0.5) * T_REF_PS * 1e-6,
           "locked": at is not None}
    if at is not None:
        for _ in range(after):
            await loop.cycle()
        e = _e(loop, at + 1, at + 1 + after)
        res["offset_mean_ps"] = float(np.mean(e))
        res["offset_spread_ps"] = float(np.std(e))
        res["locked"] = bool(loop.trace[-1]["locked"])
    res["flags"] = await _read_reg(loop, FLAGS)
    last = loop.trace[-1]
    res.update(cal_fail=_int(loop.dut.cal_fail), state=last["state"], bank=last["bank"],
               dac=last["dac"], ztrim=last["ztrim"], inj=last["inj"])
    return res


async def _relock(loop: Loop, sc: dict) -> dict:
    phases = [float(p) for p in sc["phases_s"]]
    loss = int(sc.get("loss_cycles", 50))
    between = int(sc.get("between", 600))
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the reference losses"}
    for _ in range(int(sc.get("settle", 1000))):
        await loop.cycle()
    cycles, relocked, lock_again = [], [], []
    for ph in phases:
        e_before = float(np.mean(_e(loop, loop.n - 32, loop.n)))
        loop.ref_on = False
        for _ in range(loss):
            await loop.cycle()
        loop.ref_on = True
        first = loop.n
        await loop.cycle(phase_s=ph)
        for _ in range(between - 1):
            await loop.cycle()
        e = _e(loop, first, loop.n)
        bad = np.flatnonzero(np.abs(e - e_before) > 3.0)
        cycles.append(int(bad[-1] + 1) if bad.size else 0)
        k = 0
        while not loop.trace[-1]["locked"] and k < 2000:   # wait for lock before the next loss
            await loop.cycle()
            k += 1
        relocked.append(bool(loop.trace[-1]["locked"]))
        lock_again.append(next((i for i, r in enumerate(loop.trace[first:]) if r["locked"]), None))
        for _ in range(64):
            await loop.cycle()
    return {"relock_cycles": cycles, "worst": max(cycles), "relocked": relocked,
            "lock_again_cycles": lock_again, "phases_s": phases}


async def _drift_step(loop: Loop, sc: dict, bank: int, dac: int) -> dict:
    settle = int(sc.get("settle", 3000))
    half = int(sc.get("half", 3000))
    periods = int(sc.get("periods", 5))
    step_lsb = float(sc.get("step_lsb", 0.0625))
    if half < 640 or periods < 1 or not step_lsb > 0:
        raise ValueError("drift_step needs half >= 640 cycles, periods >= 1 and step_lsb > 0")
    start = dac + 0.5                      # the middle of the LSB (see the module's docstring)
    gain = loop.law.base.gain_hz_per_lsb(bank, start)
    step_rel = step_lsb * gain / m.F0
    # straight into drift tracking at the codes
    c = RESET_CYCLES + 1
    loop.write(c, BANK, bank)
    loop.write(c + 1, DAC, dac)
    loop.write(c + 2, ZTRIM, int(sc["ztrim"]))
    loop.write(c + 3, DAC_FRAC, 128)
    if "gain_slow" in sc:
        loop.write(c + 4, GAIN_SLOW, int(sc["gain_slow"]))
    loop.write(c + 5, CTRL, 0x03 | 0x40)
    while loop.n < c + 14 and (not loop.trace or loop.trace[-1]["state"] != 8):
        await loop.cycle()
    if loop.trace[-1]["state"] != 8:
        raise RuntimeError("track_start did not bring the sequencer to SLOW")
    # the preset codes act from here: the tank starts at them, at the zero (as the loop deck does)
    loop.osc.theta = loop.p.zero_s(int(sc["ztrim"]))
    loop.osc.dac_eff = start
    for _ in range(settle):
        await loop.cycle()
    codes, phases, cancels, lost = [], [], [], False
    for k in range(2 * periods):
        sign = 1 if k % 2 == 0 else -1
        before = float(np.mean([r["code"] for r in loop.trace[-256:]]))
        e0 = float(np.mean([r["e_ps"] for r in loop.trace[-64:]]))
        cancel = cancel_lsb(loop.law.base, bank, before, loop.law.rel, sign * step_rel)
        loop.law.rel += sign * step_rel
        if len(loop.trace) > 4096:          # keep the trace short (indices below are the trace's)
            del loop.trace[: len(loop.trace) - 4096]
        k0 = len(loop.trace)
        for _ in range(half):
            await loop.cycle()
            lost = lost or not loop.trace[-1]["locked"]
        seg = loop.trace[k0:]
        codes.append((np.array([r["code"] for r in seg]) - before) / cancel)
        cancels.append(sign * cancel)
        phases.append(sign * (np.array([r["e_ps"] for r in seg]) - e0))
    y = np.mean(codes, axis=0)
    tail = max(half // 10, 8)
    res = {"code_response": y.tolist(), "phase_response_ps": np.mean(phases, axis=0).tolist(),
           "bank": bank, "dac": dac, "start_code": start, "gain_hz_per_lsb": gain,
           "step_lsb": step_lsb, "step_rel": step_rel, "cancel_lsb": float(np.mean(cancels)),
           "steps": 2 * periods, "locked": bool(loop.trace[-1]["locked"]) and not lost,
           "state": loop.trace[-1]["state"], "settled": float(np.mean(y[-tail:])),
           "steps_settled": [float(np.mean(r[-tail:])) for r in codes]}
    try:
        res["drift_bw_hz"] = drift_bw_from(y)
    except ValueError as exc:
        res["drift_bw_hz"] = None
        res["drift_bw_error"] = str(exc)
    return res


async def _ramp(loop: Loop, sc: dict) -> dict:
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the ramp"}
    for _ in range(int(sc.get("settle", 500))):
        await loop.cycle()
    e_lock = float(np.mean(_e(loop, loop.n - 64, loop.n)))
    rel = float(sc.get("ramp_rel", 0.003))
    n_ramp = int(sc.get("ramp_cycles", 250000))
    after = int(sc.get("after", 2000))
    dac_before = loop.trace[-1]["code"]
    k0 = loop.n
    base = loop.law.rel
    kept = True
    worst = 0.0
    for k in range(n_ramp + after):
        loop.law.rel = base + rel * min(1.0, (k + 1) / n_ramp)
        await loop.cycle()
        r = loop.trace[-1]
        kept = kept and bool(r["locked"])
        worst = max(worst, abs(r["e_ps"] - e_lock))
        if len(loop.trace) > 4096:          # keep the trace short on long ramps
            del loop.trace[: len(loop.trace) - 4096]
    return {"kept_lock": kept, "worst_offset_ps": worst, "dac_before": dac_before,
            "dac_after": loop.trace[-1]["code"], "cycles_ramped": loop.n - k0,
            "flags": await _read_reg(loop, FLAGS)}


async def _lossoflock(loop: Loop, sc: dict) -> dict:
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the step"}
    for _ in range(200):
        await loop.cycle()
    loop.law.rel += float(sc.get("step_rel", 0.02))
    k0 = loop.n
    lost_at = None
    for _ in range(int(sc.get("hold", 3000))):
        await loop.cycle()
        if lost_at is None and not loop.trace[-1]["locked"]:
            lost_at = loop.n - 1 - k0
    return {"lost": lost_at is not None, "lost_at_cycle": lost_at,
            "flags": await _read_reg(loop, FLAGS), "state_after": loop.trace[-1]["state"]}


async def _registers(loop: Loop, sc: dict) -> dict:
    checks = []

    def check(name, ok, detail=""):
        checks.append((name, bool(ok), detail))

    for _ in range(RESET_CYCLES + 1):
        await loop.cycle()
    resets = {CTRL: 0x03, BANK: 32, DAC: 64, ZTRIM: 16, GAIN_PULL: 0x06, GAIN_FAST: 0x04,
              GAIN_MED: 0x24, GAIN_SLOW: 0x50, ID: 0x6C, DAC_FRAC: 0x00, GAIN_ZCAL: 0x74, 0x1F: 0x00}
    for addr, want in resets.items():
        got = await _read_reg(loop, addr)
        check(f"reset value of register {addr:#x}", got == want, f"read {got}, expected {want}")
    widths = {BANK: 0x3F, DAC: 0x7F, ZTRIM: 0x1F, GAIN_PULL: 0xFF, GAIN_FAST: 0xFF, GAIN_MED: 0xFF,
              GAIN_SLOW: 0xFF, DAC_FRAC: 0xFF, GAIN_ZCAL: 0xFF}
    for addr, mask in widths.items():
        for pattern in (0xA5, 0x5A):
            loop.write(loop.n, addr, pattern)
            await loop.cycle()
            got = await _read_reg(loop, addr)
            check(f"write {pattern:#x} to {addr:#x}", got == (pattern & mask),
                  f"read {got}, expected {pattern & mask}")
    # read-only registers ignore writes
    before = await _read_reg(loop, ID)
    loop.write(loop.n, ID, 0x00)
    await loop.cycle()
    check("ID ignores a write", await _read_reg(loop, ID) == before == 0x6C, "")
    # overrides reach the outputs: bank 0x25, DAC (dac_ovr) 0x33, ztrim 0x07
    for addr, val in ((BANK, 0x25), (DAC, 0x33), (ZTRIM, 0x07)):
        loop.write(loop.n, addr, val)
        await loop.cycle()
    loop.write(loop.n, CTRL, 0x03 | 0x04 | 0x08 | 0x10)
    for _ in range(4):
        await loop.cycle()
    r = loop.trace[-1]
    check("bank override", r["bank"] == 0x25, f"bank {r['bank']}")
    check("DAC override", r["dac"] == 0x33, f"dac {r['dac']}")
    check("ztrim override", r["ztrim"] == 0x07, f"ztrim {r['ztrim']}")
    got = await _read_reg(loop, BANK_RD)
    check("BANK_RD reads the applied bank", got == 0x25, f"read {got}")
    got = await _read_reg(loop, ZTRIM_RD)
    check("ZTRIM_RD reads the applied ztrim", got == 0x07, f"read {got}")
    got = await _read_reg(loop, CTRL)
    check("CTRL reads back", got == 0x1F, f"read {got}")
    # track_start takes DAC and DAC_FRAC into the tracker's code (FRAC_RD reads its fraction)
    loop.write(loop.n, CTRL, 0x03)
    await loop.cycle()
    loop.write(loop.n, DAC, 70)
    loop.write(loop.n, DAC_FRAC, 0xB7)
    loop.write(loop.n, GAIN_SLOW, 0x7F)       # the slowest gear: the code stays put while read
    loop.write(loop.n, GAIN_MED, 0x70)
    loop.write(loop.n, CTRL, 0x03 | 0x40)
    for _ in range(8):
        await loop.cycle()
    got = await _read_reg(loop, FRAC_RD)
    check("track_start presets the fraction (FRAC_RD)", got == 0xB7, f"read {got}")
    code = loop.trace[-1]["code"]
    check("the tracker's code is DAC + DAC_FRAC/256", abs(code - (70 + 0xB7 / 256)) < 1e-9, f"code {code}")
    # inj_off forces injection off; restart brings the sequencer back to BIAS (state 1)
    loop.write(loop.n, CTRL, 0x03 | 0x20)
    for _ in range(3):
        await loop.cycle()
    check("inj_off", loop.trace[-1]["inj"] == 0 and _int(loop.dut.inj_en) == 0, "")
    loop.write(loop.n, CTRL, 0x03 | 0x80)
    for _ in range(3):
        await loop.cycle()
    got = await _read_reg(loop, STATUS)
    check("restart goes to BIAS", got is not None and (got & 0xF) in (1, 2), f"STATUS {got}")
    got = await _read_reg(loop, CTRL)
    check("commands read 0", got == 0x03, f"CTRL {got}")
    return {"checks": checks}


if cocotb is not None:
    @cocotb.test()
    async def closed_loop(dut):
        """The scenario of $ONILCK_CASE; its result into $ONILCK_RESULT."""
        out = Path(os.environ["ONILCK_RESULT"])
        try:
            case = json.loads(Path(os.environ["ONILCK_CASE"]).read_text())
            params = m.Params.from_dict(case["params"])
            sc = case["scenario"]
            seed = int(sc.get("seed", 1))
            kind = sc["kind"]
            if kind == "drift_step":
                bank = int(sc.get("bank", nearest_bank(params.law)))
                dac = int(sc.get("dac", steepest_code(params.law, bank)))
                rel0 = m.F0 / params.law.f_hz(bank, dac + 0.5) - 1.0   # the middle of the LSB
                sc = dict(sc, ztrim=int(sc.get("ztrim", nearest_trim(params))))
                loop = Loop(dut, params, seed, law_rel=rel0, theta_s=params.zero_s(sc["ztrim"]),
                            bank=bank, dac=dac)
            else:
                loop = Loop(dut, params, seed, law_rel=float(sc.get("law_rel", 0.0)))
            await loop.start()
            if kind == "coldstart":
                res = await _coldstart(loop, sc)
            elif kind == "relock":
                res = await _relock(loop, sc)
            elif kind == "drift_step":
                res = await _drift_step(loop, sc, bank, dac)
            elif kind == "ramp":
                res = await _ramp(loop, sc)
            elif kind == "lossoflock":
                res = await _lossoflock(loop, sc)
            else:
                res = await _registers(loop, sc)
            res["reset_unknowns"] = loop.unknowns
            res["cycles"] = loop.n
            res["trace"] = loop.trace if sc.get("trace", True) else []
        except Exception as exc:  # written to the result, raised again by run()
            res = {"error": f"{type(exc).__name__}: {exc}"}
            out.write_text(json.dumps(res))
            raise
        out.write_text(json.dumps(res))
