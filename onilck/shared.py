"""One computation for two benches: the model bench's result, which the loop bench starts from.

The model bench and the loop bench both begin with the same work at a corner: the model's parameters
measured from block runs, the noise sources and the logic closed around the model (benches/model.py).
Under signoff they run side by side, each in its own folder. once(name, run, compute) lets the
first of them to arrive compute the result, under a lock, and write it to
build/shared/NAME-KEY/result.json; the other waits for the lock and reads it. The key is a SHA-256
(onilck/ngspice.deck_key) of everything the result depends on: the corner's header and netlist as
the run reads them, without their comments (by hand, the cell files), its supply and temperature,
ngspice's start-up file (the project's root as $ROOT), and the text of every source the
computation runs (the project's Python package, the RTL, the co-simulation wrapper, the bench
script). A changed cell, a planted fault or an edited source gives a new key, so nothing of another
design is ever read. A result that cannot be read, or a computation that failed in the other
bench, is computed again here.
"""

from __future__ import annotations

import json
from pathlib import Path
from typing import Callable

from .ngspice import ROOT, Run, deck_key, held, no_comments, startup_file_text

SOURCES = ("onilck/*.py", "rtl/*.sv", "benches/cosim/*.sv", "benches/model.py")


def key(run: Run, sources: tuple[str, ...] = SOURCES, root: Path = ROOT) -> str:
    """The SHA-256 (hex) of what the model bench's result depends on at this run."""
    # comments left out: signoff's netlist names the bench that asked for it in its first line
    parts = [("corner", f"{run.corner} {run.vdd!r} {run.temp!r}".encode()),
             ("header", no_comments(Path(run.header).read_text(errors="replace")).encode())]
    if run.netlist is not None:
        parts.append(("netlist", no_comments(Path(run.netlist).read_text(errors="replace")).encode()))
    else:
        parts += [(str(p.relative_to(root)), p.read_bytes()) for p in sorted((root / "circuits").glob("*.sp"))]
    parts.append(("spiceinit", startup_file_text(run, root).encode()))
    files = sorted({p for pattern in sources for p in root.glob(pattern)})
    if not files:
        raise FileNotFoundError(f"no source files for the shared result's key under {root}")
    parts += [(str(p.relative_to(root)), p.read_bytes()) for p in files]
    return deck_key(parts)


def once(name: str, run: Run, compute: Callable[[], dict], root: Path = ROOT,
         sources: tuple[str, ...] = SOURCES) -> tuple[dict, bool]:
    """(result, computed_here): compute() once for every bench that asks with the same key.
    compute returns a JSON-able dict; its exceptions pass through, and nothing is written then."""
    folder = root / "build" / "shared" / f"{name}-{key(run, sources, root)[:20]}"
    result = folder / "result.json"
    with held(folder):                         # held until the result is written (or failed)
        if result.is_file():
            try:
                data = json.loads(result.read_text())
                if isinstance(data, dict):
                    return data, False
            except ValueError:
                pass
        data = compute()
        text = json.dumps(data, default=float)
        part = folder / "result.json.part"
        part.write_text(text)
        part.replace(result)
        return json.loads(text), True
