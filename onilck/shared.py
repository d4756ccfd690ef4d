"""One computation for two benches: the model bench's result, which the loop bench starts from.

The model bench and the loop bench both begin with the same work at a corner: the model's parameters
measured from block runs, the noise sources and the logic closed around the model (benches/model.py).
Under signoff they run side by side, each in its own folder. once(key_parts, compute) lets the first
of them to arrive compute the result, under a lock, and write it to build/shared/NAME-KEY/result.json;
the other waits for the lock and reads it. The key is a SHA-256 of everything the result depends
on: the corner's header and netlist as the run reads them, without their comments (by hand, the
cell files), its supply and temperature, ngspice's start-up file, and the text of every source the
computation runs (the project's Python package, the RTL, the co-simulation wrapper, the bench
script). A changed cell, a
planted fault or an edited source gives a new key, so nothing of another design is ever read. A
result that cannot be read, or a computation that failed in the other bench, is computed again here.
"""

from __future__ import annotations

import fcntl
import hashlib
import json
import os
from pathlib import Path
from typing import Callable

from .ngspice import ROOT, Run, no_comments

SOURCES = ("onilck/*.py", "rtl/*.sv", "benches/cosim/*.sv", "benches/model.py")


def key(run: Run, sources: tuple[str, ...] = SOURCES, root: Path = ROOT) -> str:
    """The SHA-256 (hex) of what the model bench's result depends on at this run."""
    h = hashlib.sha256()

    def add(label: str, data: bytes):
        h.update(f"{label}\0{len(data)}\0".encode())
        h.update(data)

    add("corner", f"{run.corner} {run.vdd!r} {run.temp!r}".encode())
    # comments left out: signoff's netlist names the bench that asked for it in its first line
    add("header", no_comments(Path(run.header).read_text(errors="replace")).encode())
    if run.netlist is not None:
        add("netlist", no_comments(Path(run.netlist).read_text(errors="replace")).encode())
    else:
        for path in sorted((root / "circuits").glob("*.sp")):
            add(str(path.relative_to(root)), path.read_bytes())
    init = Path(os.environ.get("SPICE_USERINIT_DIR", root / "build" / "spiceinit")) / ".spiceinit"
    add("spiceinit", init.read_bytes() if init.is_file() else b"")
    files = sorted({p for pattern in sources for p in root.glob(pattern)})
    if not files:
        raise FileNotFoundError(f"no source files for the shared result's key under {root}")
    for path in files:
        add(str(path.relative_to(root)), path.read_bytes())
    return h.hexdigest()


def once(name: str, run: Run, compute: Callable[[], dict], root: Path = ROOT,
         sources: tuple[str, ...] = SOURCES) -> tuple[dict, bool]:
    """(result, computed_here): compute() once for every bench that asks with the same key.
    compute returns a JSON-able dict; its exceptions pass through, and nothing is written then."""
    folder = root / "build" / "shared" / f"{name}-{key(run, sources, root)[:20]}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)          # held until the result is written (or failed)
        try:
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
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
