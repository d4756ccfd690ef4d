"""The detector's own offset: one run of benches/pd.sp (its bisection, signoff's pd deck without
mismatch): the offset at which bb flips, and the bracket the bisection ends with, which stands as
det_sigma_s (the bisection's resolution; the latch's own noise is not simulated)."""

from __future__ import annotations

import math
import re

from ..ngspice import ROOT, Run
from . import common as c
from .common import MeasurementFailed

def pd_body() -> str:
    """benches/pd.sp (the detector's bisection, signoff's pd deck) without its .end."""
    text = (ROOT / "benches" / "pd.sp").read_text()
    return re.sub(r"(?im)^\s*\.end\s*$", "", text)


def bisection(log: str) -> dict[str, float]:
    """benches/pd.sp's bisection from its log: the trial lines 'trial N tdl X dt Y bb Z' and the
    flip point offset_signed_ps. Returns offset_s (bb flips with d early by this much), and the
    final bracket's width (the last trial on each side), bracket_s."""
    trials = re.findall(r"(?m)^\s*trial\s+(\d+)\s+tdl\s+(\S+)\s+dt\s+(\S+)\s+bb\s+(\S+)\s*$", log)
    found = re.search(r"(?m)^\s*offset_signed_ps\s*=\s*(\S+)\s*$", log)
    if not trials or not found:
        raise MeasurementFailed("the detector's bisection printed no trials or no offset_signed_ps")
    try:
        offset = float(found[1]) * 1e-12
        rows = [(int(n), float(dt), float(bb)) for n, _, dt, bb in trials]
    except ValueError:
        raise MeasurementFailed("garbled bisection output") from None
    hi = [dt for _, dt, bb in rows if bb > 0.5]
    lo = [dt for _, dt, bb in rows if bb <= 0.5]
    if not hi or not lo or not all(math.isfinite(x) for x in (offset, hi[-1], lo[-1])):
        raise MeasurementFailed("the bisection did not bracket the flip point")
    return {"offset_s": offset, "bracket_s": abs(hi[-1] - lo[-1]), "trials": len(rows)}


def measure(run: Run) -> dict[str, float]:
    """benches/pd.sp in the run's folder pd/ and its bisection."""
    return bisection(c.sub_run(run, "pd").simulate("pd", pd_body(), cells=["bbpd"], levels=[]))
