"""Reading ngspice raw files, binary and ascii.

ngspice writes a raw file with `write FILE v(a) v(b) i(vdd)` in a .control block (binary by default,
ascii after `set filetype=ascii`), or with `ngspice -b -r FILE`. Each plot in the file is a header of
`Key: value` lines (Title, Date, Command, Plotname, Flags, No. Variables, No. Points), a `Variables:`
list of `index name type [params]` lines, then either `Binary:` and the points as little-endian
float64 (one value a variable and point for Flags real; a real and an imaginary float64 for Flags
complex), or `Values:` and, for each point, its index followed by one value a variable (complex values
as `re,im`).

`read(path)` returns a `Raw`: a dict {name: numpy array} with the names lower-cased as ngspice writes
them ('time', 'v(clk_out)', 'i(vdd)'), the scale (time or frequency) included, and the plot's name and
title as attributes. Every defect raises `RawError` (a ValueError): a missing file, a file that is not a
raw file, a garbled header, fewer points than the header says, a variable asked for that the plot does
not hold, and NaN or infinite values.

Sign convention (ngspice's, unchanged here): i(VNAME) is the current into the source's positive node
through the source, so a supply that delivers power has a negative i(vdd).
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = ["RawError", "Raw", "read", "read_all"]


class RawError(ValueError):
    pass


class Raw(dict):
    """{lower-cased name: array} of one plot, with .plotname, .title, .flags and .scale (first name)."""

    def __init__(self, vectors: dict, plotname: str, title: str, flags: str, source: str):
        super().__init__(vectors)
        self.plotname = plotname
        self.title = title
        self.flags = flags
        self.source = source
        self.scale = next(iter(vectors))

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if not dict.__contains__(self, key):
            raise RawError(f"{self.source}: no vector {name!r} in plot {self.plotname!r} "
                           f"(it holds {', '.join(self.keys())})")
        return dict.__getitem__(self, key)

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and dict.__contains__(self, name.lower())


_KNOWN_FLAGS = {"real", "complex", "padded", "unpadded", "double", "forward", "log"}


def _line(data: bytes, pos: int) -> tuple[str, int]:
    """The text line starting at pos (without its newline) and the position after it."""
    end = data.find(b"\n", pos)
    if end < 0:
        end = len(data)
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(data: bytes, pos: int, source: str) -> tuple[Raw, int]:
    """Parse the plot whose header starts at pos; return it and the position after its data."""
    header: dict[str, str] = {}
    names: list[str] = []
    while True:
        if pos >= len(data):
            raise RawError(f"{source}: not a raw file or a truncated header (no 'Binary:' or 'Values:' line)")
        text, pos = _line(data, pos)
        stripped = text.strip()
        if stripped in ("Binary:", "Values:"):
            kind = stripped[:-1].lower()
            break
        if not stripped:
            continue
        if stripped.startswith("Variables:"):
            header["variables"] = ""
            rest = stripped[len("Variables:"):].strip()
            count = _count(header, "No. Variables", source)
            lines = [rest] if rest else []
            while len(lines) < count:
                if pos >= len(data):
                    raise RawError(f"{source}: truncated variable list")
                text, pos = _line(data, pos)
                if text.strip():
                    lines.append(text)
            for expected, entry in enumerate(lines):
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(expected):
                    raise RawError(f"{source}: garbled variable line {entry!r} (expected index {expected})")
                names.append(fields[1].lower())
            continue
        key, colon, value = stripped.partition(":")
        if not colon:
            raise RawError(f"{source}: garbled header line {text[:60]!r}")
        header[key.strip()] = value.strip()

    if "Plotname" not in header or "Flags" not in header:
        raise RawError(f"{source}: header lacks Plotname or Flags")
    nvars = _count(header, "No. Variables", source)
    npoints = _count(header, "No. Points", source)
    if "variables" not in header or len(names) != nvars or nvars < 1:
        raise RawError(f"{source}: header names {nvars} variables but lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawError(f"{source}: repeated variable names {names}")
    flags = header["Flags"].lower().split()
    unknown = [f for f in flags if f not in _KNOWN_FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"{source}: unknown Flags {header['Flags']!r} (want real or complex)")
    complex_ = "complex" in flags

    if kind == "binary":
        width = 16 if complex_ else 8
        size = nvars * npoints * width
        if len(data) - pos < size:
            have = (len(data) - pos) // (nvars * width)
            raise RawError(f"{source}: truncated binary data: {have} of {npoints} points")
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=pos)
        pos += size
        if complex_:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(npoints, nvars)
    else:
        end = data.find(b"\nTitle:", pos)
        end = len(data) if end < 0 else end + 1
        tokens = data[pos:end].decode("latin-1").split()
        pos = end
        if len(tokens) < npoints * (nvars + 1):
            have = len(tokens) // (nvars + 1)
            raise RawError(f"{source}: truncated ascii data: {have} of {npoints} points")
        if len(tokens) > npoints * (nvars + 1):
            raise RawError(f"{source}: {len(tokens) - npoints * (nvars + 1)} values beyond the header's "
                           f"{npoints} points")
        rows = np.array(tokens, dtype=object).reshape(npoints, nvars + 1)
        try:
            if not (rows[:, 0].astype(int) == np.arange(npoints)).all():
                raise ValueError("point indices out of order")
            if complex_:
                parts = np.array([tok.partition(",")[::2] for tok in rows[:, 1:].ravel()], dtype=object)
                parts[parts == ""] = "0"
                table = (parts[:, 0].astype(float) + 1j * parts[:, 1].astype(float)).reshape(npoints, nvars)
            else:
                table = rows[:, 1:].astype(float)
        except ValueError as error:
            raise RawError(f"{source}: garbled ascii data ({error})") from None

    vectors = {}
    for column, name in enumerate(names):
        vector = np.array(table[:, column])
        bad = ~np.isfinite(vector)
        if bad.any():
            raise RawError(f"{source}: {name} is NaN or infinite at point {int(np.argmax(bad))}")
        if column == 0 and complex_ and not vector.imag.any():
            vector = vector.real.copy()
        vectors[name] = vector
    return Raw(vectors, header["Plotname"], header.get("Title", ""), header["Flags"], source), pos


def _count(header: dict, key: str, source: str) -> int:
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{source}: header lacks a whole number '{key}:' before the data") from None
    if value < 0:
        raise RawError(f"{source}: negative '{key}:'")
    return value


def read_all(path: str | Path) -> list[Raw]:
    """Every plot in the raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file (it does not start with 'Title:')")
    plots, pos = [], 0
    while True:
        while data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(data):
            return plots
        if not data.startswith(b"Title:", pos):
            raise RawError(f"{path}: garbled data after plot {len(plots)} (no 'Title:' line)")
        plot, pos = _plot(data, pos, str(path))
        plots.append(plot)


def read(path: str | Path, names: list[str] | tuple[str, ...] | None = None, plot: str | None = None) -> Raw:
    """One plot of a raw file: the first, or the first whose Plotname equals plot (case-insensitive).

    names: the vectors needed; each must be there (else RawError), and only they and the scale are kept."""
    plots = read_all(path)
    if plot is not None:
        chosen = [p for p in plots if p.plotname.lower() == plot.lower()]
        if not chosen:
            raise RawError(f"{path}: no plot {plot!r} (it holds {[p.plotname for p in plots]})")
        found = chosen[0]
    else:
        found = plots[0]
    if names is None:
        return found
    missing = [n for n in names if n not in found]
    if missing:
        raise RawError(f"{path}: no vector {', '.join(missing)} in plot {found.plotname!r} "
                       f"(it holds {', '.join(found.keys())})")
    kept = {found.scale: found[found.scale]} | {n.lower(): found[n] for n in names}
    return Raw(kept, found.plotname, found.title, found.flags, found.source)
