"""kick.charge_pc from benches/kick_charge.sp's printed samples (the post script of bench kick).

Reads the deck's log ($SIGNOFF_DIR/run.log, or a file given as the argument), where the deck printed
one line "kick_edge_s TE" (the kick's input edge: the rising half-swing crossing of the pulse source
ahead of its 100 ohm) and lines "sample T I" (T in s, I in A: the current that inj_pair draws out of
outp, every time point of the transient around the kick), and prints, as signoff reads figures:
    charge_pc = the integral of I from TE - 1 ns to TE + 1.5 ns, in pC
    peak_ma   = the largest I in that window, in mA
as signoff/inj_pair.limits.toml's comment defines the row. The integral is the trapezoidal rule
over the printed points (the simulator's own time points), with I interpolated linearly at the
window's two ends. A missing or repeated edge line, an unreadable or non-finite sample, times that
do not rise, or samples that do not cover the window are errors (exit 1): no figure is printed then.
"""
import math
import os
import re
import sys

BEFORE_S = 1.0e-9      # the window starts this long before the kick's input edge
AFTER_S = 1.5e-9       # and ends this long after it
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGE = re.compile(rf"^\s*kick_edge_s\s+({NUMBER})\s*$")
SAMPLE = re.compile(rf"^\s*sample\s+({NUMBER})\s+({NUMBER})\s*$")


def read_log(text):
    """(edge time, [(t, i), ...]) from the deck's output; ValueError if anything is missing or bad."""
    edge, samples = None, []
    for line in text.splitlines():
        word = line.split(maxsplit=1)[0] if line.strip() else ""
        if word == "kick_edge_s":
            match = EDGE.match(line)
            if not match:
                raise ValueError(f"unreadable edge line: {line.strip()!r}")
            if edge is not None:
                raise ValueError("the kick's edge printed twice")
            edge = float(match[1])
        elif word == "sample":
            match = SAMPLE.match(line)
            if not match:
                raise ValueError(f"unreadable sample line: {line.strip()!r}")
            samples.append((float(match[1]), float(match[2])))
    if edge is None or not math.isfinite(edge):
        raise ValueError("no kick edge (kick_edge_s) printed")
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples printed")
    for (ta, _), (tb, _) in zip(samples, samples[1:]):
        if not tb > ta:
            raise ValueError(f"sample times do not rise at {tb:g} s")
    if not all(math.isfinite(t) and math.isfinite(i) for t, i in samples):
        raise ValueError("a sample is not finite")
    return edge, samples


def charge(edge, samples):
    """(charge in C, peak current in A) over [edge - BEFORE_S, edge + AFTER_S]."""
    t0, t1 = edge - BEFORE_S, edge + AFTER_S
    if samples[0][0] > t0 or samples[-1][0] < t1:
        raise ValueError(f"the samples ({samples[0][0]:g} to {samples[-1][0]:g} s) do not cover the "
                         f"window {t0:g} to {t1:g} s")

    def at(t):
        for (ta, ia), (tb, ib) in zip(samples, samples[1:]):
            if ta <= t <= tb:
                return ia + (ib - ia) * (t - ta) / (tb - ta)
        raise ValueError(f"no sample around {t:g} s")

    points = [(t0, at(t0))] + [(t, i) for t, i in samples if t0 < t < t1] + [(t1, at(t1))]
    q = sum((tb - ta) * (ia + ib) / 2 for (ta, ia), (tb, ib) in zip(points, points[1:]))
    return q, max(i for _, i in points)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("kick_charge.py: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            q, peak = charge(*read_log(handle.read()))
    except (OSError, ValueError) as error:
        print(f"kick_charge.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"charge_pc = {q * 1e12:.5f}")
    print(f"peak_ma = {peak * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
