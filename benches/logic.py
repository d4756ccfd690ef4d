"""The logic bench (command bench, no corners): onilck_ctrl in Icarus through cocotb, its loops
closed around the model of the pulled oscillator (onilck/closedloop.py), one case a parameter set in
tests/cases/logic_NAME.json (each file gives its reason, its parameters' source, the scenario and the
checks).

Prints on stdout exactly `failures = N`, `cases = N` and `reset_unknowns = N` (output bits X or Z at
any cycle after reset, summed over every case's run); one line a case on stderr (pass, or MISS with
what failed). Each failed check counts one in failures, unless tests/cases/listed_misses.txt lists
that check of that case: a listed miss (a check of a case of this bench that the design does not
pass yet, with its reason; load_misses) is printed as listed and not counted, while the case's other
checks still count. A check with nothing to read (absent, None, empty, of the wrong type) is a miss
that no listing excuses. Each listed check that the bench ran is printed on its own stderr line with
its reason; one that passes counts as a failure (it must come off the list), and so do a listed
check that its case does not have and a listed name with no case file. The script exits non-zero
only when it cannot run (cocotb or Icarus missing, no case file, a garbled case file or list).

    python3 benches/logic.py [--only NAME ...] [--skip NAME ...] [--cases DIR] [--rtl DIR] [--strict]

--strict also exits 1, printing `logic: N failed checks`, when failures is not 0: a planted fault's
own test (signoff/onilck.toml), aimed at the few cases that it must fail, passes on the tree and
fails on the patched copy.

--rtl runs the cases on the RTL of another folder (the same file names as rtl/, e.g. an older
commit's, from git archive COMMIT rtl), built in a work folder of its own.

Under signoff it works in $SIGNOFF_DIR, outside signoff in build/run/logic.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
MISSES = "listed_misses.txt"     # in the cases' folder: the listed misses, NAME CHECK reason a line
WORKERS = 2          # cases run at once, one Icarus process each


def load_case(path: Path) -> dict:
    """A case file: reason, params (onilck.model.Params as a dict), scenario, checks. Raises
    ValueError when it is garbled."""
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"{path}: not a readable JSON case: {exc}") from None
    for key in ("reason", "params", "scenario", "checks"):
        if key not in case:
            raise ValueError(f"{path}: no {key!r}")
    case["params"] = model.Params.from_dict(case["params"])
    if case["scenario"].get("kind") not in closedloop.KINDS:
        raise ValueError(f"{path}: unknown scenario kind {case['scenario'].get('kind')!r}")
    if not isinstance(case["checks"], dict) or not case["checks"]:
        raise ValueError(f"{path}: no checks")
    return case


class Miss(NamedTuple):
    """One failed check of a case. check: the key of the case's "checks" it belongs to (None: the
    run's own, such as a run that failed or unknown output bits after reset); text: what it read;
    excusable: False when the result (or the case) gave nothing readable for the check (absent,
    None, empty, or of the wrong type), which no listing excuses, since that is not a reading of
    the design."""
    check: str | None
    text: str
    excusable: bool = True


# the checks a case's "checks" object may hold (evaluate() reads each); a listed miss names one
# loss_held: the cycles from a loss's start until the logic has seen it (ref_lost: ref_loss's LOSS_N =
# 4 cycles of div without a change of the reference's toggle, div running at 100 to 165 MHz over the
# bank's range, and one more for the row the output is read in)
LOSS_SEEN_MAX = 6

CHECKS = ("locked", "kept_lock", "cal_fail", "state", "coldstart_us_max", "offset_abs_max_ps",
          "worst_offset_max_ps", "drift_bw_max_hz", "parked", "flags_set", "relock_max", "relocked",
          "lost_within", "flag_lost", "pol", "pol_flips_min", "pols_seen", "all_checks",
          "pols_after_all", "zero_after_all", "lock_again_max", "slips_min", "zero_chosen",
          # the sequence scenario's (the recovery paths)
          "bank", "lock_cycles_max", "lock_after_entry_max", "visits_min", "visits_max",
          "visit_max", "no_lock_within", "unlock_within", "never_locked_at", "reach_within",
          "states_after", "inj_off_within", "loss_held", "slip_offsets", "pol_caught",
          "pol_flips_max",
          # the flags' bits that must be clear, FLAGS2's value, the longest visit's least length,
          # and the zero and the phase offset a sequence run ends at (the model's phase)
          "flags_clear", "flags2", "visit_min", "zero_end_pol", "offset_end_abs_max_ps")


def load_misses(path: Path) -> dict[str, dict[str, str]]:
    """The listed misses: {case name: {check: reason}}, from lines "NAME CHECK[,CHECK...] reason"
    ('#' starts a comment; no file: none listed). CHECK is a key of the case's "checks" object (one
    of CHECKS); a line may name several checks of its case, comma-separated without spaces, which
    then share the reason. Raises ValueError on a line without a reason of three words or more, a
    check name that is no check of this bench, or a case and check given twice.

    A well-formed line that names a case with no case file, or a check that its case does not have,
    is not rejected here: it counts as one failure when the bench runs (verdict(), main()), like a
    listed check that passes. Such a line is a stale entry against the case files (a case renamed,
    a check dropped from it), of the same kind as a check that now passes; counting it shows it on
    stderr and in failures while every case still runs and counts. A line the bench cannot read
    (too few fields, a check name no case can have, such as a list in the old one-name-a-line form
    whose reason's first word takes the check's place, or a repeat) leaves unknown what it excuses,
    so the list is garbled and the bench stops."""
    if not Path(path).is_file():
        return {}
    listed: dict[str, dict[str, str]] = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 2)
        if len(fields) < 3 or len(fields[2].split()) < 3:
            raise ValueError(f"{path}:{n}: a listed miss needs its case's name, the check(s) it "
                             "excuses and a reason of three words or more")
        name, checks, reason = fields
        for check in checks.split(","):
            if check not in CHECKS:
                raise ValueError(f"{path}:{n}: {check!r} is no check of this bench (one of {', '.join(CHECKS)})")
            if check in listed.get(name, {}):
                raise ValueError(f"{path}:{n}: {name} {check} is listed twice")
            listed.setdefault(name, {})[check] = reason.strip()
    return listed


def verdict(name: str, case_checks, misses: list[Miss], listed: dict[str, dict[str, str]],
            ran: bool = True) -> tuple[int, str, list[str]]:
    """(failures counted, the case's stderr line, one stderr line a listed check of the case) for
    a case's misses. Each miss counts one, except a miss of a check that the list names for this
    case (then printed as listed and not counted), unless it is not excusable (nothing readable).
    Each listed check of the case that does not miss counts one (it must come off the list), and so
    does a listed check that the case does not have (case_checks: the keys of its "checks"). ran:
    False when the run failed, so that no check was read (the listed checks then count nothing
    more: the run's failure is counted)."""
    mine = listed.get(name, {})
    counted = [m for m in misses if not (m.check in mine and m.excusable)]
    excused = [m for m in misses if m.check in mine and m.excusable]
    lines = []
    extra = 0
    for check, reason in mine.items():
        if check not in case_checks:
            extra += 1
            status = f"no such check in case {name}: counts one, take it off {MISSES}"
        elif not ran:
            status = "not read, the run failed (counted above)"
        elif any(m.check == check and m.excusable for m in misses):
            status = "missed, not counted"
        elif any(m.check == check for m in misses):
            status = "nothing to read: the miss counts"
        else:
            extra += 1
            status = f"passes, counts one: take it off {MISSES}"
        lines.append(f"listed miss {name} {check}: {status} ({reason})")
    parts = [m.text for m in counted] + [f"{m.text} (listed)" for m in excused]
    if not misses:
        line = f"case {name}: pass"
    elif counted:
        line = f"case {name}: MISS: {'; '.join(parts)}"
    else:
        line = f"case {name}: MISS, listed only: {'; '.join(parts)}"
    return len(counted) + extra, line, lines


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _integer(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool)


def _bool(v) -> bool:
    return isinstance(v, bool)


def _state_key(v) -> bool:
    """A state code as a JSON object's key: "0" to "15" (STATUS[3:0])."""
    return isinstance(v, str) and v.isdigit() and str(int(v)) == v and int(v) < 16


def _event(res: dict, name: str, bad) -> dict | None:
    """The sequence result's event `name` (closedloop.sequence_summary), or None after bad(text)
    when there is none or it is garbled: n an integer, first_locked, unlock and inj_off integers or
    None (None: it never came in the run), first_in an object of state codes and integers, states
    a non-empty list of integers, locked_banks a list of integers."""
    events = res.get("events")
    if not isinstance(events, dict):
        bad(f"result has no events (read {events!r:.60})")
        return None
    ev = events.get(name)
    if not isinstance(ev, dict):
        bad(f"result has no event {name!r} (events: {sorted(events)})")
        return None
    ok = (_integer(ev.get("n"))
          and all(k in ev and (ev[k] is None or _integer(ev[k])) for k in ("first_locked", "unlock", "inj_off"))
          and isinstance(ev.get("first_in"), dict)
          and all(_state_key(k) and _integer(v) for k, v in ev["first_in"].items())
          and isinstance(ev.get("states"), list) and ev["states"] and all(map(_integer, ev["states"]))
          and isinstance(ev.get("locked_banks"), list) and all(map(_integer, ev["locked_banks"])))
    if not ok:
        bad(f"result's event {name!r} is garbled: {ev!r:.80}")
        return None
    return ev


def evaluate_checks(checks: dict, res: dict) -> list[Miss]:
    """What failed of the case's checks against a scenario's result (empty: the case passes), each
    miss with the check it belongs to. An unknown check, a result without what a check reads, or
    with it empty or of the wrong type (a string where a number or a list is expected, None inside a
    list), and a case's limit of the wrong type, are misses too, never an exception."""
    miss: list[Miss] = []

    def bad(check, text):
        miss.append(Miss(check, text, False))

    def want_ok(check, want, ok, what):
        if not ok(want):
            bad(check, f"the case's {check} is {want!r:.60}, not {what}")
            return False
        return True

    def need(check, key, ok, what):
        if key not in res or res[key] is None:
            bad(check, f"result has no {key}")
            return None
        if not ok(res[key]):
            bad(check, f"result's {key} is {res[key]!r:.60}, not {what}")
            return None
        return res[key]

    def need_list(check, key, ok, what):
        got = need(check, key, lambda v: isinstance(v, list), "a list")
        if got is None:
            return None
        if not got:
            bad(check, f"result's {key} is empty: nothing to read")
            return None
        wrong = [i for i, v in enumerate(got) if not ok(v)]
        if wrong:
            bad(check, f"result's {key}[{wrong[0]}] is {got[wrong[0]]!r:.60}, not {what}")
            return None
        return got

    for name, want in checks.items():
        def fail(text, check=name):
            miss.append(Miss(check, text))

        if name in ("locked", "kept_lock"):
            got = need(name, name, _bool, "true or false")
            if want_ok(name, want, _bool, "true or false") and got is not None and got != want:
                fail(f"{name} = {got}, expected {want}")
        elif name in ("cal_fail", "state"):
            got = need(name, name, _integer, "an integer")
            if want_ok(name, want, _integer, "an integer") and got is not None and got != want:
                fail(f"{name} = {got}, expected {want}")
        elif name == "coldstart_us_max":
            if "coldstart_us" in res and res["coldstart_us"] is None:
                want_ok(name, want, _number, "a number")
                fail(f"no lock (coldstart_us None), limit {want} us")
                continue
            got = need(name, "coldstart_us", _number, "a number")
            if want_ok(name, want, _number, "a number") and got is not None and not got <= want:
                fail(f"coldstart_us = {got:.2f}, limit {want}")
        elif name == "offset_abs_max_ps":
            got = need(name, "offset_mean_ps", _number, "a number")
            if want_ok(name, want, _number, "a number") and got is not None and not abs(got) <= want:
                fail(f"injection phase offset {got:.2f} ps, limit +-{want}")
        elif name == "worst_offset_max_ps":
            got = need(name, "worst_offset_ps", _number, "a number")
            if want_ok(name, want, _number, "a number") and got is not None and not got <= want:
                fail(f"worst offset {got:.2f} ps, limit {want}")
        elif name == "drift_bw_max_hz":
            if res.get("drift_bw_hz") is None and res.get("drift_bw_error"):
                want_ok(name, want, _number, "a number")
                fail(f"no drift_bw: {res['drift_bw_error']}")
                continue
            got = need(name, "drift_bw_hz", _number, "a number")
            if want_ok(name, want, _number, "a number") and got is not None and not 0 < got <= want:
                fail(f"drift_bw = {got / 1e3:.1f} kHz, limit {want / 1e3:g} kHz")
        elif name == "parked":
            if want_ok(name, want, lambda w: isinstance(w, dict) and w and all(map(_integer, w.values())),
                       "an object of integer codes"):
                for key, value in want.items():
                    got = need(name, key, _integer, "an integer")
                    if got is not None and got != value:
                        fail(f"parked {key} = {got}, expected {value}")
        elif name == "flags_set":
            got = need(name, "flags", _integer, "an integer")
            if want_ok(name, want, _integer, "an integer") and got is not None and got & want != want:
                fail(f"FLAGS = {got:#x}, bits {want:#x} not set")
        elif name == "flags_clear":
            got = need(name, "flags", _integer, "an integer")
            if (want_ok(name, want, lambda w: _integer(w) and 0 < w < 256, "a mask of FLAGS's bits")
                    and got is not None and got & want):
                fail(f"FLAGS = {got:#x}, bits {got & want:#x} of {want:#x} set, expected clear")
        elif name == "flags2":
            # FLAGS2 at the run's end: [0] bank_timeout, [1] slow_timeout (both read, so exact)
            got = need(name, "flags2", _integer, "an integer")
            if (want_ok(name, want, lambda w: _integer(w) and 0 <= w < 4, "FLAGS2's value (0 to 3)")
                    and got is not None and got != want):
                fail(f"FLAGS2 = {got:#x}, expected {want:#x} (bank_timeout {want & 1}, "
                     f"slow_timeout {want >> 1 & 1})")
        elif name == "zero_end_pol":
            got = need(name, "zero_end_pol", _integer, "an integer")
            if (want_ok(name, want, lambda w: w in (0, 1) and _integer(w), "0 or 1") and got is not None
                    and got != want):
                fail(f"the run ended at the pol {got} zero (e = {res.get('e_end_ps', float('nan')):.1f} ps), "
                     f"expected the pol {want} zero")
        elif name == "offset_end_abs_max_ps":
            got = need(name, "offset_end_ps", _number, "a number")
            if want_ok(name, want, _number, "a number") and got is not None and not abs(got) <= want:
                fail(f"injection phase offset at the run's end {got:.2f} ps, limit +-{want}")
        elif name == "relock_max":
            got = need_list(name, "relock_cycles", _integer, "an integer")
            if want_ok(name, want, _number, "a number") and got is not None:
                if len(got) < 16:
                    fail(f"{len(got)} returning phases, fewer than 16")
                if max(got) > want:
                    fail(f"relock {max(got)} cycles (worst of {got}), limit {want}")
        elif name == "relocked":
            got = need_list(name, "relocked", _bool, "true or false")
            if want_ok(name, want, lambda w: w is True, "true") and got is not None and not all(got):
                fail(f"not locked again after {got.count(False)} of {len(got)} losses")
        elif name == "lost_within":
            if "lost_at_cycle" in res and res["lost_at_cycle"] is None:
                want_ok(name, want, _number, "a number")
                fail("lock never lost")
                continue
            got = need(name, "lost_at_cycle", _integer, "an integer")
            if want_ok(name, want, _number, "a number") and got is not None and not got <= want:
                fail(f"lock lost after {got} cycles, limit {want}")
        elif name == "flag_lost":
            got = need(name, "flags", _integer, "an integer")
            if want_ok(name, want, _bool, "true or false") and got is not None and bool(got & 0x20) != want:
                fail(f"FLAGS = {got:#x}: lock_lost_seen is not {want}")
        elif name == "pol":
            got = need(name, "pol", _integer, "an integer")
            if want_ok(name, want, lambda w: w in (0, 1) and _integer(w), "0 or 1") and got is not None and got != want:
                fail(f"pol = {got}, expected {want}")
        elif name == "pol_flips_min":
            got = need(name, "pol_rd", _integer, "an integer")
            if want_ok(name, want, _integer, "an integer") and got is not None and not (got >> 4) & 7 >= want:
                fail(f"POL_RD = {got:#x}: {(got >> 4) & 7} polarity flips, expected {want} or more")
        elif name == "pols_seen":
            got = need_list(name, "pol_after", _integer, "an integer")
            if (want_ok(name, want, lambda w: isinstance(w, list) and w and all(map(_integer, w)),
                        "a list of polarities") and got is not None and not set(want) <= set(got)):
                fail(f"the relocks ended in polarities {sorted(set(got))}, expected {sorted(set(want))} at least")
        elif name == "pols_after_all":
            got = need_list(name, "pol_after", _integer, "an integer")
            if (want_ok(name, want, lambda w: w in (0, 1) and _integer(w), "0 or 1") and got is not None
                    and any(p != want for p in got)):
                fail(f"{sum(p != want for p in got)} of {len(got)} relocks ended at pol "
                     f"{1 - want}, expected every one at pol {want}")
        elif name == "zero_after_all":
            got = need_list(name, "zero_after", lambda v: v in ("same", "other"), "same or other")
            if (want_ok(name, want, lambda w: w in ("same", "other"), "same or other") and got is not None
                    and any(z != want for z in got)):
                fail(f"{sum(z != want for z in got)} of {len(got)} relocks ended at the "
                     f"{'other' if want == 'same' else 'same'} zero, expected every one at the {want}")
        elif name == "lock_again_max":
            got = need_list(name, "lock_again_cycles", _integer, "an integer (locked came back)")
            if want_ok(name, want, _number, "a number") and got is not None and max(got) > want:
                fail(f"locked back after {max(got)} cycles (worst of {len(got)} returns), limit {want}")
        elif name == "slips_min":
            got = need(name, "slips", _integer, "an integer")
            if want_ok(name, want, _integer, "an integer") and got is not None and got < want:
                fail(f"{got} slips of the zero choice, expected {want} or more")
        elif name == "zero_chosen":
            got = need(name, "pol_rd", _integer, "an integer")
            if want_ok(name, want, _bool, "true or false") and got is not None and (not (got >> 7) & 1) != want:
                fail(f"POL_RD = {got:#x}: the zero choice's miss bit is {(got >> 7) & 1}")
        elif name == "bank":
            # one code, or a list of the codes the search's rule allows (its code, and the one below
            # where that lies within 1/256 above the target: bank_search's header)
            got = need(name, "bank", _integer, "an integer")
            if (want_ok(name, want, lambda w: _integer(w) or (isinstance(w, list) and w and all(map(_integer, w))),
                        "an integer or a list of integers") and got is not None
                    and got not in (want if isinstance(want, list) else [want])):
                fail(f"bank = {got}, expected {want}")
        elif name == "lock_cycles_max":
            if not want_ok(name, want, _number, "a number"):
                continue
            if "lock_cycles" in res and res["lock_cycles"] is None:
                fail(f"not locked at the run's end (lock_cycles None), limit {want} cycles after the last event")
                continue
            got = need(name, "lock_cycles", _integer, "an integer")
            if got is not None and got > want:
                fail(f"locked {got} cycles after the last event, limit {want}")
        elif name in ("visits_min", "visits_max", "visit_max", "visit_min"):
            if not want_ok(name, want, lambda w: isinstance(w, dict) and w and all(
                    _state_key(k) and _integer(v) for k, v in w.items()),
                    "an object of state codes (\"0\"..\"15\") and integers"):
                continue
            got = need(name, "visit_cycles", lambda v: isinstance(v, dict), "an object")
            if got is None:
                continue
            for state, limit in want.items():
                visits = got.get(state)
                if not (isinstance(visits, list) and all(_integer(v) for v in visits)):
                    bad(name, f"result's visit_cycles[{state!r}] is {visits!r:.60}, not a list of integers")
                elif name == "visits_min" and len(visits) < limit:
                    fail(f"{len(visits)} visits of state {state}, expected {limit} or more")
                elif name == "visits_max" and len(visits) > limit:
                    fail(f"{len(visits)} visits of state {state}, expected {limit} at most")
                elif name == "visit_max" and not visits:
                    bad(name, f"state {state} never visited: no visit's length to read")
                elif name == "visit_max" and max(visits) > limit:
                    fail(f"a visit of state {state} lasted {max(visits)} cycles (longest of "
                         f"{len(visits)}), limit {limit}")
                elif name == "visit_min" and not visits:
                    # a reading: the state never came (e.g. no time-out), not a result with nothing
                    fail(f"state {state} never visited, expected a visit of {limit} cycles or more")
                elif name == "visit_min" and max(visits) < limit:
                    fail(f"the longest visit of state {state} lasted {max(visits)} cycles (of "
                         f"{len(visits)}), expected {limit} or more")
        elif name in ("no_lock_within", "unlock_within", "inj_off_within", "never_locked_at",
                      "reach_within", "states_after", "lock_after_entry_max"):
            spec_keys = {"no_lock_within": ("cycles",), "unlock_within": ("cycles",),
                         "inj_off_within": ("cycles",), "never_locked_at": ("bank",),
                         "reach_within": ("state", "cycles"), "states_after": ("seq",),
                         "lock_after_entry_max": ("state", "cycles")}[name]

            def spec_ok(w, keys=spec_keys):
                if not (isinstance(w, dict) and set(w) == {"event", *keys} and isinstance(w["event"], str)):
                    return False
                if "cycles" in keys and not _number(w["cycles"]):
                    return False
                if "bank" in keys and not _integer(w["bank"]):
                    return False
                if "state" in keys and not (_integer(w["state"]) and 0 <= w["state"] < 16):
                    return False
                return "seq" not in keys or (isinstance(w["seq"], list) and w["seq"]
                                             and all(map(_integer, w["seq"])))
            specs = want if isinstance(want, list) else [want]
            if not want_ok(name, want, lambda ws, s=specs: bool(s) and all(spec_ok(w) for w in s),
                           "an object of event and " + ", ".join(spec_keys) + ", or a list of them"):
                continue

            def one(w):
                ev = _event(res, w["event"], lambda text: bad(name, text))
                if ev is None:
                    return
                what = f"after {w['event']}"
                if name == "no_lock_within":
                    got = ev["first_locked"]
                    if got is not None and got <= w["cycles"]:
                        fail(f"locked {got} cycles {what}, expected low for more than {w['cycles']}")
                elif name in ("unlock_within", "inj_off_within"):
                    got = ev["unlock" if name == "unlock_within" else "inj_off"]
                    label = "locked fell" if name == "unlock_within" else "injection off"
                    if got is None:
                        never = "locked never fell" if name == "unlock_within" else "injection never off"
                        fail(f"{never} {what}, expected within {w['cycles']} cycles")
                    elif got > w["cycles"]:
                        fail(f"{label} {got} cycles {what}, expected within {w['cycles']}")
                elif name == "never_locked_at":
                    if w["bank"] in ev["locked_banks"]:
                        fail(f"locked at bank {w['bank']} {what} (locked at banks {ev['locked_banks']})")
                elif name == "reach_within":
                    got = ev["first_in"].get(str(w["state"]))
                    if got is None:
                        fail(f"state {w['state']} never entered {what}, expected within {w['cycles']} cycles")
                    elif got > w["cycles"]:
                        fail(f"state {w['state']} entered {got} cycles {what}, expected within {w['cycles']}")
                elif name == "states_after":
                    got = ev["states"][1:1 + len(w["seq"])]
                    if got != w["seq"]:
                        fail(f"the states entered {what} begin {got} (from {ev['states'][:8]}), expected {w['seq']}")
                else:   # lock_after_entry_max: from the state's first entry after the event to the lock
                    if "lock_cycles" in res and res["lock_cycles"] is None:
                        fail(f"not locked at the run's end, limit {w['cycles']} cycles from state "
                             f"{w['state']}'s entry {what}")
                        return
                    lock = need(name, "lock_cycles", _integer, "an integer")
                    last = need(name, "last_event_n", _integer, "an integer")
                    if lock is None or last is None:
                        return
                    entry = ev["first_in"].get(str(w["state"]))
                    if entry is None:
                        fail(f"state {w['state']} never entered {what}")
                        return
                    got = last + lock - (ev["n"] + entry)
                    if got > w["cycles"]:
                        fail(f"locked {got} cycles after state {w['state']}'s entry {what}, "
                             f"limit {w['cycles']}")
            for w in specs:
                one(w)
        elif name == "loss_held":
            got = need_list(name, "loss_held", lambda v: isinstance(v, dict) and _integer(v.get("off"))
                            and _integer(v.get("n")) and _integer(v.get("cycles")),
                            "a loss's {n, cycles, off}")
            if want_ok(name, want, lambda w: w is True, "true") and got is not None:
                for loss in got:
                    if not _integer(loss.get("detect")):
                        fail(f"the loss at cycle {loss['n']} was never seen (ref_lost) in its "
                             f"{loss['cycles']} cycles")
                    elif loss["detect"] > LOSS_SEEN_MAX:
                        fail(f"the loss at cycle {loss['n']} was seen {loss['detect']} cycles after "
                             f"it began, limit {LOSS_SEEN_MAX}")
                    if loss["off"]:
                        fail(f"{loss['off']} of the {loss['cycles']} cycles of the loss at cycle "
                             f"{loss['n']} off the held codes (DAC {loss.get('dac')}, the tracker's "
                             f"held code {loss.get('dac_trk')}, slip offset {loss.get('slip_off')})")
        elif name == "slip_offsets":
            got = need_list(name, "slip_visits", lambda v: isinstance(v, dict) and _integer(v.get("n"))
                            and _integer(v.get("cycles")) and "to" in v and "offset" in v,
                            "a slip's {n, cycles, offset, to}")
            if not want_ok(name, want, lambda w: w is True, "true") or got is None:
                continue
            # the slips that ended, other than by a reference loss (RELOCK, 10, cuts a slip short)
            ended = [s for s in got if s["to"] is not None and s["to"] != 10]
            if not ended:
                bad(name, "no slip ended other than by a reference loss: nothing to read")
                continue
            unread = [s for s in ended if not _integer(s["offset"])]
            if unread:
                bad(name, f"the slip at cycle {unread[0]['n']} has no offset read ({unread[0]['offset']!r})")
                continue
            for s in ended:
                # the DAC's offset, or the bank's step (the varactor's flat part; 0 where the logic
                # has none)
                step = s.get("bank_step", 0)
                if step is not None and not _integer(step):
                    bad(name, f"the slip at cycle {s['n']} has a garbled bank step ({step!r})")
                elif s["offset"] == 0 and not step:
                    fail(f"the slip at cycle {s['n']} ({s['cycles']} cycles, then state {s['to']}) "
                         "applied no offset")
        elif name == "pol_caught":
            got = need(name, "pol_rd", _integer, "an integer")
            if want_ok(name, want, _bool, "true or false") and got is not None and bool(got & 0x08) != want:
                fail(f"POL_RD = {got:#x}: the catch bit (3) is {(got >> 3) & 1}, expected {int(want)}")
        elif name == "pol_flips_max":
            got = need(name, "pol_rd", _integer, "an integer")
            if want_ok(name, want, _integer, "an integer") and got is not None and (got >> 4) & 7 > want:
                fail(f"POL_RD = {got:#x}: {(got >> 4) & 7} polarity flips, expected {want} at most")
        elif name == "all_checks":
            def triple(c):
                return isinstance(c, (list, tuple)) and len(c) == 3 and isinstance(c[0], str) and _bool(c[1])
            if "checks" in res and res["checks"] == []:
                bad(name, "no register checks ran")
                continue
            got = need_list(name, "checks", triple, "a [name, ok, detail] triple")
            if want_ok(name, want, lambda w: w is True, "true") and got is not None:
                for c in got:
                    if not c[1]:
                        fail(f"{c[0]} ({c[2]})")
        else:
            bad(name, f"unknown check {name!r}")
    return miss


def evaluate(checks: dict, res: dict) -> list[str]:
    """What failed of the case's checks against a scenario's result, as text (empty: the case
    passes): evaluate_checks() without the checks' names."""
    return [m.text for m in evaluate_checks(checks, res)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", nargs="*", default=None, help="case names (logic_NAME.json)")
    ap.add_argument("--skip", nargs="*", default=[], help="case names to leave out")
    ap.add_argument("--cases", type=Path, default=CASES)
    ap.add_argument("--rtl", type=Path, default=None,
                    help="the RTL folder to run the cases on (default: the project's rtl/)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a check fails (counted in failures), for a fault's own test")
    args = ap.parse_args(argv)
    if args.rtl is not None and not Path(args.rtl).is_dir():
        print(f"logic: no RTL folder {args.rtl}", file=sys.stderr)
        return 2
    files = sorted(Path(args.cases).glob("logic_*.json"))
    names = [f.stem[len("logic_"):] for f in files]
    if args.only is not None:
        unknown = set(args.only) - set(names)
        if unknown:
            print(f"logic: no case {sorted(unknown)}", file=sys.stderr)
            return 2
        files = [f for f, n in zip(files, names) if n in args.only]
    files = [f for f in files if f.stem[len("logic_"):] not in args.skip]
    if not files:
        print("logic: no case files", file=sys.stderr)
        return 2
    cases = [(f.stem[len("logic_"):], load_case(f)) for f in files]   # garbled: raises, exit 1
    listed = load_misses(Path(args.cases) / MISSES)                      # garbled: raises, exit 1
    unknown_listed = sorted(set(listed) - set(names))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic")) / "logic"
    rtl = None
    if args.rtl is not None:
        # another RTL folder builds in a work folder of its own (named by its path), so that it
        # never replaces the build of rtl/ that another run may be using
        rtl = Path(args.rtl).resolve()
        work = work.with_name("logic-rtl-" + hashlib.sha256(str(rtl).encode()).hexdigest()[:12])
    work.mkdir(parents=True, exist_ok=True)
    closedloop.build(work, rtl)     # cannot run (no cocotb, no Icarus, an RTL file missing): raises, exit 1
    def one(item):
        name, case = item
        scenario = dict(case["scenario"], name=name)
        try:
            return closedloop.run(case["params"], scenario, work, rtl), None
        except RuntimeError as exc:
            return {}, exc

    failures = unknowns = 0
    # the cases are independent runs (each its own files in work): WORKERS at once, reported in order
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(one, cases))
    for (name, case), (res, exc) in zip(cases, outcomes):
        if exc is None:
            miss = evaluate_checks(case["checks"], res)
            unknowns += int(res.get("reset_unknowns", 0))
            if res.get("reset_unknowns"):
                miss.append(Miss(None, f"{res['reset_unknowns']} unknown output bits after reset"))
        else:
            miss = [Miss(None, f"the run failed: {exc}")]
        res_short = {k: v for k, v in res.items()
                     if k not in ("trace", "code_response", "phase_response_ps", "checks")}
        counted, line, listed_lines = verdict(name, case["checks"], miss, listed, ran=exc is None)
        failures += counted
        print(f"{line} {res_short}", file=sys.stderr)
        for text in listed_lines:
            print(text, file=sys.stderr)
    for name in unknown_listed:
        failures += 1
        print(f"listed miss {name}: no case file logic_{name}.json", file=sys.stderr)
    run_listed = [n for n, _ in cases if n in listed]
    print(f"logic: listed misses run: {sum(len(listed[n]) for n in run_listed)} checks of "
          f"{len(run_listed)} cases ({MISSES})", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    if args.strict and failures:
        print(f"logic: {failures} failed checks")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
