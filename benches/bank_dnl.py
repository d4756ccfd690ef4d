"""bank.dnl_lsb from benches/bank_dnl.sp's printed capacitances (the post script of bench bank).

Reads the deck's log ($SIGNOFF_DIR/run.log, or a file given as the argument), where each of the 64
bank codes printed a line "code K cdiff_ff C" (C in fF, the differential capacitance between outp
and outn), and prints, as signoff reads figures:
    dnl_lsb = largest |C(k+1) - C(k) - s| / s over k = 0..62, s = (C(63) - C(0)) / 63
    step_ff = s
    dnl_code = the k of that largest error (the step from k to k+1)
as signoff/bank_inj.limits.toml's comment defines the row. A missing, repeated or unreadable code,
a non-finite value or a span that is not positive is an error (exit 1): no figure is printed then.
"""
import math
import os
import re
import sys

CODES = 64
LINE = re.compile(r"^\s*code\s+(\S+)\s+cdiff_ff\s+(\S+)\s*$")


def read_caps(text):
    """The 64 capacitances in code order from the deck's output; ValueError if any is missing or bad."""
    caps = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("code"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line.strip()!r}")
        code_f, value = float(match[1]), float(match[2])
        if code_f != int(code_f) or not 0 <= code_f < CODES:
            raise ValueError(f"code out of range: {match[1]}")
        code = int(code_f)
        if code in caps:
            raise ValueError(f"code {code} printed twice")
        if not math.isfinite(value):
            raise ValueError(f"code {code}: capacitance {match[2]} is not finite")
        caps[code] = value
    missing = [k for k in range(CODES) if k not in caps]
    if missing:
        raise ValueError(f"{len(missing)} codes missing, first {missing[0]}")
    return [caps[k] for k in range(CODES)]


def dnl(caps):
    """(dnl_lsb, mean step, code k of the worst step k -> k+1)."""
    if len(caps) != CODES:
        raise ValueError(f"{len(caps)} capacitances, not {CODES}")
    step = (caps[-1] - caps[0]) / (CODES - 1)
    if not step > 0:
        raise ValueError(f"the span C(63) - C(0) = {caps[-1] - caps[0]:g} fF is not positive")
    errors = [abs(caps[k + 1] - caps[k] - step) / step for k in range(CODES - 1)]
    worst = max(range(CODES - 1), key=errors.__getitem__)
    return errors[worst], step, worst


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("bank_dnl.py: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            value, step, code = dnl(read_caps(handle.read()))
    except (OSError, ValueError) as error:
        print(f"bank_dnl.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {value:.6f}")
    print(f"step_ff = {step:.4f}")
    print(f"dnl_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
