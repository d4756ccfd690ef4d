"""Running ngspice on onilck's decks, from the command line or under signoff.

Under signoff (a command bench) the environment names the corner's header ($SIGNOFF_HEADER: the kit's
models, .temp and .param vdd), the cells as signoff simulates them ($SIGNOFF_NETLIST) and a run
folder ($SIGNOFF_DIR). Outside signoff, `Run.here(corner)` takes benches/corners/CORNER.spice, the
cells as signoff simulates them (circuits/CELL.sp, or the extracted netlist that signoff/onilck.toml
names for a drawn cell: cell_files) and build/run/CORNER/; a Run's `schematic` names drawn cells to
take from circuits/CELL.sp all the same (the comparison of a drawn cell's two views,
benches/pair_views.py; never under signoff). Either way a deck's body is written into the run
folder with the header, the cells and the levels above them, run in batch mode, and its log is
checked: any ngspice error, or a measure a caller needs that failed, raises SimulationFailed.
"""

from __future__ import annotations

import dataclasses
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The twelve leaf blocks (signoff's library.cells) and the levels above them, in include order.
CELLS = ["coil", "osc_core", "bank_inj", "varactor", "inj_pair", "dac_r2r", "pulse_gen", "div2_tspc", "div8",
         "bbpd", "bias_beta", "buf_cml2cmos"]
LEVELS = ["osc", "onilck"]

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                    r"no such vector|is not a valid", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


# Every ngspice process this Python process ran, in the order they ended: {"deck": the deck's path
# relative to the run folder's parent folders as far as ROOT or the run's own folder allow, "wall_s",
# "cpu_s" (user and system of that process alone, from wait4)}; each also goes to stderr as one line.
DECK_TIMES: list[dict] = []
_TIMES_LOCK = threading.Lock()


def _shown(deck: Path) -> str:
    """The deck's path as the timing line names it: relative to ROOT where it lies under it, else its
    last three parts (a signoff run folder's bench/corner/deck folder)."""
    deck = Path(deck)
    return str(deck.relative_to(ROOT)) if deck.is_relative_to(ROOT) else str(Path(*deck.parts[-3:]))


def _record_time(deck: Path, wall_s: float, cpu_s: float) -> dict:
    entry = {"deck": _shown(deck), "wall_s": round(wall_s, 2), "cpu_s": round(cpu_s, 2)}
    with _TIMES_LOCK:
        DECK_TIMES.append(entry)
    print(f"deck {entry['deck']}: {wall_s:.1f} s wall, {cpu_s:.1f} s CPU", file=sys.stderr)
    return entry


def deck_times_since(start: int) -> list[dict]:
    """The DECK_TIMES entries from index start on (a caller takes len(DECK_TIMES) before its decks)."""
    with _TIMES_LOCK:
        return list(DECK_TIMES[start:])


def _wait_timed(proc: subprocess.Popen, timeout_s: float | None = None) -> tuple[int, float]:
    """Wait for proc (killed after timeout_s) and return its exit code and its own CPU seconds
    (user and system, from os.wait4)."""
    deadline = None if timeout_s is None else time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(proc.pid, 0 if deadline is None else os.WNOHANG)
        if pid == proc.pid:
            proc.returncode = os.waitstatus_to_exitcode(status)
            return proc.returncode, usage.ru_utime + usage.ru_stime
        if deadline is not None and time.monotonic() > deadline:
            proc.kill()
            os.wait4(proc.pid, 0)
            proc.returncode = -9
            raise subprocess.TimeoutExpired(proc.args, timeout_s)
        time.sleep(0.05)


COIL_Q_DEFAULT = 11   # the coil's Q where a deck's header sets no coil_q (blocks.md: coil)


def header_sets(header: Path, name: str) -> bool:
    """True when the header file holds a `.param` line that sets `name` (case-insensitive, as
    ngspice reads names). SimulationFailed when the header cannot be read."""
    try:
        text = Path(header).read_text()
    except OSError as err:
        raise SimulationFailed(f"cannot read the header {Path(header).name}: {err}") from err
    pattern = re.compile(rf"(?im)^\s*\.param\b[^\n]*?\b{re.escape(name)}\s*=")
    return bool(pattern.search(text))


_TEMP_LINE = re.compile(r"(?m)^\.temp\s+\S+\s*$")
_VDD_LINE = re.compile(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$")


def header_at(base: Path, folder: Path, temp: float | None = None, vdd: float | None = None,
              name: str | None = None) -> Path:
    """A copy of the corner header `base` (benches/corners/CORNER.spice, or signoff's
    $SIGNOFF_HEADER) with its one .temp line set to temp and its one .param vdd line to vdd, where
    given (every other line, a coil_q parameter or a seed among them, as the base holds it), written
    into folder as NAME.spice (default: the base's name with the point's temperature and supply).
    SimulationFailed when the base does not hold exactly one line of each it must replace, or the
    point is no supply and temperature."""
    text = Path(base).read_text()
    for value, pattern, what in ((temp, _TEMP_LINE, ".temp"), (vdd, _VDD_LINE, ".param vdd")):
        if value is not None and len(pattern.findall(text)) != 1:
            raise SimulationFailed(f"{Path(base).name} does not hold exactly one {what} line")
    if temp is not None and not -60 <= temp <= 200 or vdd is not None and not 0.5 < vdd < 2.0:
        raise SimulationFailed(f"vdd {vdd!r} V, temp {temp!r} C: not a supply and temperature point")
    if temp is not None:
        text = _TEMP_LINE.sub(f".temp {temp:g}", text)
    if vdd is not None:
        text = _VDD_LINE.sub(f".param vdd={vdd:g}", text)
    if name is None:
        name = Path(base).stem + ("" if temp is None else f"_{temp:g}c") + ("" if vdd is None else f"_{vdd:g}v")
    Path(folder).mkdir(parents=True, exist_ok=True)
    out = Path(folder) / f"{name}.spice"
    out.write_text(text)
    return out


CONFIG = ROOT / "signoff" / "onilck.toml"


def cell_files(cells: list[str] = CELLS, config: Path = CONFIG, schematic: tuple[str, ...] = ()) -> list[Path]:
    """The file each cell is simulated from outside signoff, as signoff simulates it: the extracted
    netlist that the configuration's [[cell]] entry names for a drawn cell (its `extracted` key),
    else circuits/CELL.sp. schematic: cells taken from circuits/CELL.sp whatever the configuration
    says (a drawn cell's schematic beside its extraction: benches/pair_views.py). SimulationFailed if
    a named extracted netlist has not been built (make extracted), the configuration cannot be read,
    or schematic names a cell that is not one of CELLS."""
    unknown = [c for c in schematic if c not in CELLS]
    if isinstance(schematic, str) or unknown:
        raise SimulationFailed(f"schematic names {unknown or [schematic]}: not cells of {CELLS}")
    try:
        entries = tomllib.loads(config.read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SimulationFailed(f"cannot read {config.name}: {err}") from err
    extracted = {e["name"]: ROOT / e["extracted"] for e in entries if "extracted" in e}
    files = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp" if cell in schematic else extracted.get(cell, ROOT / "circuits" / f"{cell}.sp")
        if not path.is_file():
            shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
            raise SimulationFailed(f"{cell}: {shown} is missing (make all builds it)")
        files.append(path)
    return files


def processes(by_hand: int = 2) -> int:
    """ngspice runs a bench may have at once: one under signoff, which runs as many benches side by
    side as the machine has cores and gives each one of them; by_hand otherwise."""
    return 1 if os.environ.get("SIGNOFF_HEADER") else by_hand


SPARE_MOST = 3   # the decks a bench's pool may hold at once under signoff (deck_pool), spare cores allowing


def deck_pool(by_hand: int = 2) -> int:
    """The width of a bench's pool of independent decks (the model and loop benches' measurement):
    by_hand outside signoff; under signoff SPARE_MOST, of which only the first deck runs at once and
    each further one waits for a core the machine leaves idle (spare_slot). signoff gives a bench one
    core and runs as many side by side as the machine has; when fewer are left (the end of a run, a
    fault's rerun of one bench corner after corner) a bench's further decks take the idle cores. No
    deck's result depends on how many run at once: each is its own ngspice process and reads nothing
    of another's run."""
    return SPARE_MOST if os.environ.get("SIGNOFF_HEADER") else by_hand


def runnable_others(loadavg_text: str) -> int:
    """The tasks the kernel counts runnable now, less the one reading it: /proc/loadavg's fourth
    field is RUNNABLE/TOTAL. A text that does not parse raises ValueError."""
    fields = loadavg_text.split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise ValueError(f"not a loadavg line: {loadavg_text!r}")
    running = int(fields[3].split("/")[0])
    if running < 1:
        raise ValueError(f"no runnable task in {loadavg_text!r}, not even its reader")
    return running - 1


def core_idle(cores: int | None = None, loadavg: Path = Path("/proc/loadavg")) -> bool:
    """Whether the machine leaves a core idle for one more process: the other runnable tasks fewer
    than its cores. A loadavg that can't be read or parsed leaves no core idle (one deck at a time)."""
    try:
        return runnable_others(loadavg.read_text()) < (cores or os.cpu_count() or 1)
    except (OSError, ValueError):
        return False


_SLOTS = threading.Condition()
_RUNNING = [0]           # ngspice processes of this bench running now (spare_slot)
SPARE_POLL_S = 0.5       # how often a further deck looks for an idle core
CLOSE_WAIT_S = 60        # how long a Session's process may take to end after its quit


class spare_slot:
    """Held for an ngspice process's life (Run.simulate, Session). Under signoff the first of a bench's
    processes starts at once (the core signoff gives the bench) and each further one waits until
    core_idle; outside signoff the caller's pool alone bounds them."""

    def __init__(self, idle=core_idle):
        self.idle = idle
        self.held = False

    def __enter__(self) -> "spare_slot":
        gated = bool(os.environ.get("SIGNOFF_HEADER"))
        with _SLOTS:
            while gated and _RUNNING[0] >= 1 and not self.idle():
                _SLOTS.wait(timeout=SPARE_POLL_S)
            _RUNNING[0] += 1
            self.held = True
        return self

    def __exit__(self, *exc) -> None:
        if self.held:
            with _SLOTS:
                _RUNNING[0] -= 1
                self.held = False
                _SLOTS.notify_all()


@dataclasses.dataclass
class Run:
    corner: str
    header: Path
    netlist: Path | None   # None: include each cell's file (cell_files)
    folder: Path
    vdd: float
    temp: float
    config: Path = CONFIG                  # outside signoff: the configuration cell_files reads
    schematic: tuple[str, ...] = ()        # outside signoff: drawn cells taken from circuits/ (cell_files)

    @classmethod
    def from_env(cls, corner: str | None = None) -> "Run":
        """signoff's run when its variables are set, else the named corner outside signoff."""
        if os.environ.get("SIGNOFF_HEADER"):
            return cls(os.environ.get("SIGNOFF_CORNER", "signoff"), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        return cls.here(corner or "typical")

    @classmethod
    def here(cls, corner: str) -> "Run":
        header = ROOT / "benches" / "corners" / f"{corner}.spice"
        if not header.is_file():
            raise SimulationFailed(f"no corner file {header.relative_to(ROOT)}")
        text = header.read_text()
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", text)[1])
        temp = float(re.search(r"(?m)^\.temp (\S+)", text)[1])
        folder = ROOT / "build" / "run" / corner
        return cls(corner, header, None, folder, vdd, temp)

    def at(self, temp: float | None = None, vdd: float | None = None, folder: Path | None = None) -> "Run":
        """This run at another temperature and/or supply: its header copied with them (header_at)
        into the new run's folder (default: tTEMP_VDDv in this run's folder), the same cells, and
        the corner's name saying where it runs."""
        t = self.temp if temp is None else float(temp)
        v = self.vdd if vdd is None else float(vdd)
        folder = (self.folder / f"t{t:g}_{v:g}v" if folder is None else Path(folder)).resolve()
        header = header_at(self.header, folder, temp, vdd, name=f"header_t{t:g}_{v:g}v")
        return dataclasses.replace(self, corner=f"{self.corner} at {t:g} C, {v:g} V", header=header,
                                   folder=folder, vdd=v, temp=t)

    def includes(self, levels: list[str] = LEVELS, cells: list[str] = CELLS) -> str:
        lines = [f'.include "{self.header}"']
        # the coil's Q: the corner's .param coil_q, and 11 where the header sets none (no ngspice
        # construct inside the cell gives a default that a global parameter overrides:
        # notes/coil-q-parameter.md)
        if not header_sets(self.header, "coil_q"):
            lines.append(f".param coil_q={COIL_Q_DEFAULT}")
        if self.netlist is not None:
            if self.schematic:
                raise SimulationFailed(f"under signoff every cell comes from {self.netlist.name}: "
                                       f"no cell can be taken from its schematic ({list(self.schematic)})")
            lines.append(f'.include "{self.netlist}"')
        else:
            lines += [f'.include "{path}"' for path in cell_files(cells, self.config, self.schematic)]
        lines += [f'.include "{ROOT / "circuits" / (level + ".sp")}"' for level in levels]
        return "\n".join(lines)

    def environment(self) -> dict:
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        if not os.environ.get("SIGNOFF_HEADER"):
            init = ROOT / "build" / "spiceinit"
            if not (init / ".spiceinit").is_file():
                subprocess.run(["bash", str(ROOT / "tools" / "spiceinit.sh")], cwd=ROOT, check=True)
            env |= {"SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"}
        return env

    def simulate(self, name: str, body: str, needs: tuple[str, ...] = (), levels: list[str] = LEVELS,
                 cells: list[str] = CELLS, timeout_s: float | None = None) -> str:
        """Write NAME.sp (title, includes, body, .end) into the run folder, run it, return its log.
        Every call is a new ngspice run in this run's folder: nothing is kept for another run.

        needs: measure names whose failure voids the run. cells and levels: what to include outside
        signoff (cell_files; under signoff every cell comes from $SIGNOFF_NETLIST)."""
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* onilck {name} at {self.corner}\n{self.includes(levels, cells)}\n{body}\n.end\n")
        return self._run(deck, needs, timeout_s)

    def _run(self, deck: Path, needs: tuple[str, ...], timeout_s: float | None) -> str:
        log = deck.with_suffix(".log")
        with spare_slot(), open(log, "w") as out:
            started = time.monotonic()
            proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, env=self.environment(),
                                    stdout=out, stderr=subprocess.STDOUT)
            returncode, cpu_s = _wait_timed(proc, timeout_s)
        _record_time(deck, time.monotonic() - started, cpu_s)
        text = log.read_text(errors="replace")
        check_log(text, deck, needs, returncode)
        return text


def check_log(text: str, deck: Path, needs: tuple[str, ...] = (), returncode: int = 0) -> None:
    """SimulationFailed if ngspice exited non-zero, its log shows an error, or a needed measure failed."""
    bad = [m.group(0) for m in _ERROR.finditer(text)]
    if returncode != 0 or bad:
        raise SimulationFailed(f"ngspice failed on {deck}: {bad[:2] or ['exit ' + str(returncode)]}")
    failed = [n for n in needs if re.search(rf"(?im)^\s*{re.escape(n)}\s*=\s*failed|"
                                           rf"measure\s+{re.escape(n)}\b.*failed", text)]
    if failed or any(n.lower() not in measures(text) for n in needs):
        raise SimulationFailed(f"measure {failed or [n for n in needs if n.lower() not in measures(text)]} "
                               f"failed in {deck}")


def measures(text: str) -> dict[str, float]:
    """{name: value} of the 'name = number' lines that .meas and print write in a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[match[1].lower()] = float(match[2])
    return found


class Session:
    """One ngspice process in pipe mode (`ngspice -p`) on one deck, given runs one after another as
    control commands: the deck (title, includes, body, .end) is read and its kit libraries expanded
    once, where every Run.simulate call reads them again. The deck is NAME.sp in the run folder;
    ngspice's whole output, with the commands it echoes, goes to NAME.log.

    command() sends its lines and a closing `echo` of a numbered marker, and returns ngspice's output
    up to the marker, checked as check_log checks a log (any error, a needed measure failed or
    missing). A process that ends before the marker (a crash, a bad deck) raises SimulationFailed.
    A run that fails leaves the process as it is: a caller that wants a clean state starts another."""

    MARKER = "@@onilck-done"

    def __init__(self, run: Run, name: str, body: str, levels: list[str] = LEVELS,
                 cells: list[str] = CELLS, program: str = "ngspice"):
        run.folder.mkdir(parents=True, exist_ok=True)
        self.deck = run.folder / f"{name}.sp"
        self.deck.write_text(f"* onilck {name} at {run.corner}\n{run.includes(levels, cells)}\n{body}\n.end\n")
        self.log = open(self.deck.with_suffix(".log"), "w")
        self.count = 0
        self.slot = spare_slot()
        self.slot.__enter__()
        self.started = time.monotonic()
        try:
            self.proc = subprocess.Popen([program, "-p", str(self.deck)], cwd=self.deck.parent,
                                         env=run.environment(), stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                         bufsize=1)
        except OSError as error:
            self.log.close()
            self.slot.__exit__()
            raise SimulationFailed(f"ngspice did not start on {self.deck}: {error}") from None
        try:
            self.command(["set num_threads=1"])   # the deck's own reading and its errors
        except BaseException:
            self.close()
            raise

    def command(self, lines: list[str], needs: tuple[str, ...] = ()) -> str:
        if self.proc.poll() is not None or self.proc.stdin is None:
            raise SimulationFailed(f"ngspice on {self.deck} is not running")
        self.count += 1
        marker = f"{self.MARKER} {self.count}"
        try:
            self.proc.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.proc.stdin.flush()
        except OSError:
            raise SimulationFailed(f"ngspice on {self.deck} ended (exit {self.proc.wait()})") from None
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        else:
            self.log.flush()
            raise SimulationFailed(f"ngspice on {self.deck} ended before its output was complete "
                                   f"(exit {self.proc.wait()})")
        self.log.flush()
        text = "".join(out)
        check_log(text, self.deck, needs)
        return text

    def _drain(self) -> None:
        for line in self.proc.stdout or ():
            self.log.write(line)

    def close(self) -> None:
        if self.proc.returncode is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except OSError:
                pass
            # its last output is read beside the wait, so that a process that neither ends nor
            # closes its output is killed at CLOSE_WAIT_S and does not hold the bench
            drain = threading.Thread(target=self._drain, daemon=True)
            drain.start()
            try:
                _, cpu_s = _wait_timed(self.proc, CLOSE_WAIT_S)
            except subprocess.TimeoutExpired:
                cpu_s = float("nan")
            drain.join(CLOSE_WAIT_S)
            _record_time(self.deck, time.monotonic() - self.started, cpu_s)
        for line in self.proc.stdout or ():
            self.log.write(line)
        self.log.close()
        self.slot.__exit__()

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
