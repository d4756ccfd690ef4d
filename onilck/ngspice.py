"""Running ngspice on onilck's decks, by hand or under signoff.

Under signoff (a command bench) the environment names the corner's header ($SIGNOFF_HEADER: the kit's
models, .temp and .param vdd), the cells as signoff simulates them ($SIGNOFF_NETLIST) and a run
folder ($SIGNOFF_DIR). By hand, `Run.here(corner)` takes benches/corners/CORNER.spice, the cell files
in circuits/ and build/run/CORNER/. Either way a deck's body is written into the run folder with the
header, the cells and the levels above them, run in batch mode, and its log is checked: any ngspice
error, or a measure a caller needs that failed, raises SimulationFailed.
"""

from __future__ import annotations

import contextlib
import dataclasses
import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The eleven leaf blocks (signoff's library.cells) and the levels above them, in include order.
CELLS = ["coil", "osc_core", "bank_inj", "varactor", "dac_r2r", "pulse_gen", "div2_tspc", "div8",
         "bbpd", "bias_beta", "buf_cml2cmos"]
LEVELS = ["osc", "onilck"]

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                    r"no such vector|is not a valid", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


def processes(by_hand: int = 2) -> int:
    """ngspice runs a bench may have at once: one under signoff, which runs as many benches side by
    side as the machine has cores and gives each one of them; by_hand otherwise."""
    return 1 if os.environ.get("SIGNOFF_HEADER") else by_hand


@dataclasses.dataclass
class Run:
    corner: str
    header: Path
    netlist: Path | None   # None: include circuits/CELL.sp for every cell
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_env(cls, corner: str | None = None) -> "Run":
        """signoff's run when its variables are set, else the named corner by hand."""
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

    def includes(self, levels: list[str] = LEVELS, cells: list[str] = CELLS) -> str:
        lines = [f'.include "{self.header}"']
        if self.netlist is not None:
            lines.append(f'.include "{self.netlist}"')
        else:
            lines += [f'.include "{ROOT / "circuits" / (cell + ".sp")}"' for cell in cells]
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
                 cells: list[str] = CELLS, timeout_s: float | None = None, reuse: bool = False) -> str:
        """Write NAME.sp (title, includes, body, .end) into the run folder, run it, return its log.

        needs: measure names whose failure voids the run. cells and levels: what to include by hand
        (under signoff every cell comes from $SIGNOFF_NETLIST). reuse: the deck is self-contained (it
        reads no file but its includes, and writes only the files its `write` lines name), so that
        an identical deck simulated before, in this project or in a copy of it, gives its log and
        files instead of a new run (see reused_run)."""
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        if reuse:
            return reused_run(self, name, body, needs, levels, cells, timeout_s)
        deck.write_text(f"* onilck {name} at {self.corner}\n{self.includes(levels, cells)}\n{body}\n.end\n")
        return self._run(deck, needs, timeout_s)

    def _run(self, deck: Path, needs: tuple[str, ...], timeout_s: float | None) -> str:
        log = deck.with_suffix(".log")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=self.environment(),
                                  stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s)
        text = log.read_text(errors="replace")
        check_log(text, deck, needs, done.returncode)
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


# -------------------------------------------------------------------------------------------------
# Identical decks simulated once: the model bench and the loop bench at a corner run the same block
# decks, and a planted fault's copy of the project runs again every deck of the model bench,
# although a fault in one cell leaves the decks without that cell as they were.
# -------------------------------------------------------------------------------------------------

def no_comments(text: str) -> str:
    return "\n".join(line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*"))


def netlist_subset(text: str, cells: list[str]) -> str:
    """signoff's netlist with the .subckt blocks of the leaf blocks (CELLS) not in `cells` left out;
    every other line (helper subcircuits, parameters, models) stays. Comments are dropped."""
    drop = {c.lower() for c in CELLS} - {c.lower() for c in cells}
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise SimulationFailed(f"a .subckt line with no name in the netlist: {line!r}")
            skipping = words[1].lower() in drop
        if not skipping and words and not line.lstrip().startswith("*"):
            out.append(line)
        if head == ".ends":
            skipping = False
    return "\n".join(out) + "\n"


@functools.lru_cache(maxsize=1)
def _ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    version = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if done.returncode != 0 or not version:
        raise SimulationFailed("ngspice -v gave no version")
    return version[0]


def included_files(text: str, base: Path) -> list[Path]:
    """The files that a netlist's .include and .lib lines name (relative ones from base); a named
    file that does not exist raises SimulationFailed, so that no key is made without its content."""
    found = []
    for match in re.finditer(r"(?im)^\s*\.(?:include|inc|lib)\s+(?:\"([^\"]+)\"|\'([^\']+)\'|(\S+))", text):
        path = Path(os.path.expandvars(next(g for g in match.groups() if g)))
        path = path if path.is_absolute() else base / path
        if not path.is_file():
            raise SimulationFailed(f"the netlist includes {path}, which is not there")
        found.append(path)
    return found


def startup_file_text(run: "Run", root: Path) -> str:
    """ngspice's start-up file as the run uses it, with the project's root written $ROOT: the root on
    ngspice's sourcepath names this copy of the project, and the decks include every file by its
    full path, so the root's name does not bear on a run. Empty if there is none."""
    init = Path(run.environment().get("SPICE_USERINIT_DIR", root / "build" / "spiceinit")) / ".spiceinit"
    text = init.read_text(errors="replace") if init.is_file() else ""
    return text.replace(str(root), "$ROOT")


@contextlib.contextmanager
def held(folder: Path):
    """An exclusive lock on folder/lock (made if need be) for the with block; other processes that
    ask for it wait."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def deck_key(parts: list[tuple[str, bytes]]) -> str:
    h = hashlib.sha256()
    for label, data in parts:
        h.update(f"{label}\0{len(data)}\0".encode())
        h.update(data)
    return h.hexdigest()


def reused_run(run: "Run", name: str, body: str, needs, levels, cells, timeout_s) -> str:
    """Simulate a self-contained deck once for every run that asks with the same content.

    The key is a SHA-256 of the deck's name and body, the corner header without its comments, the
    cells it includes (by hand their files; under signoff the subset of $SIGNOFF_NETLIST that holds
    them, which the deck then includes in place of the whole netlist), the levels' files and
    ngspice's start-up file (with the project's root, which names the copy, as $ROOT), ngspice's
    version, and the content of any file the netlist includes (an extracted view). The kit's model
    files, which the header names by path, are not read into the key: the kit is installed once. A
    changed cell, level, body or corner is a new key. The first run to come simulates under a lock
    and stores its log and the files its `write` lines name in build/shared/decks/KEY/; a later
    one, or one waiting on the lock, copies them into its own folder. A failed run stores nothing."""
    folder = run.folder
    header = Path(run.header).read_text(errors="replace")
    parts = [("name", name.encode()), ("body", body.encode()), ("header", no_comments(header).encode())]
    lines = [f'.include "{run.header}"']
    if run.netlist is not None:
        subset = netlist_subset(Path(run.netlist).read_text(errors="replace"), cells)
        cells_file = folder / f"{name}.cells.spice"
        cells_file.write_text(subset)
        lines.append(f'.include "{cells_file}"')
        parts.append(("cells", subset.encode()))
        for path in included_files(subset, Path(run.netlist).parent):   # an extracted view, say
            parts.append((f"included {path.name}", path.read_bytes()))
    else:
        for cell in cells:
            path = ROOT / "circuits" / (cell + ".sp")
            lines.append(f'.include "{path}"')
            parts.append((f"cell {cell}", path.read_bytes()))
    for level in levels:
        path = ROOT / "circuits" / (level + ".sp")
        lines.append(f'.include "{path}"')
        parts.append((f"level {level}", path.read_bytes()))
    parts.append(("spiceinit", startup_file_text(run, ROOT).encode()))
    parts.append(("ngspice", _ngspice_version().encode()))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* onilck {name} at {run.corner}\n" + "\n".join(lines) + f"\n{body}\n.end\n")
    outputs = sorted(set(re.findall(r"(?im)^\s*write\s+(\S+)", body)))
    if any("/" in o or o.startswith(".") for o in outputs):
        raise SimulationFailed(f"deck {name} writes outside its folder: {outputs}")
    store = ROOT / "build" / "shared" / "decks" / deck_key(parts)[:24]
    with held(store):
        if (store / "done").is_file() and all((store / o).is_file() for o in outputs):
            text = (store / "log").read_text(errors="replace")
            for o in outputs:
                shutil.copyfile(store / o, folder / o)
            deck.with_suffix(".log").write_text(text)
            check_log(text, deck, needs)
            return text
        for o in outputs:                      # a stale output must never be read as this run's
            (folder / o).unlink(missing_ok=True)
        text = run._run(deck, needs, timeout_s)
        missing = [o for o in outputs if not (folder / o).is_file()]
        if missing:
            raise SimulationFailed(f"deck {name} wrote no {missing}")
        store.mkdir(parents=True, exist_ok=True)
        (store / "done").unlink(missing_ok=True)
        for o in outputs:
            shutil.copyfile(folder / o, store / o)
        (store / "log").write_text(text)
        (store / "done").write_text(name + "\n")
        return text


def measures(text: str) -> dict[str, float]:
    """{name: value} of the 'name = number' lines that .meas and print write in a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[match[1].lower()] = float(match[2])
    return found
