"""onilck.views (the table of a drawn cell's two views) on made-up records, and benches/pair_views.py's
refusals, none of which runs a deck."""

import io
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from onilck import model as m
from onilck import views
from onilck.ngspice import ROOT

T0 = m.T0
PS = 1e-12


def switch_curve(peak_s: float = 20e-12, samples: int = 20) -> dict:
    """A folded switch curve, peak_s sin(4 pi e / T0) at samples phases 25 ps apart."""
    e = np.linspace(-T0 / 2, T0 / 2, samples, endpoint=False)
    half = peak_s * np.sin(4 * np.pi * e[: samples // 2] / T0)
    return m.PullCurve(e, np.concatenate([half, half]), folded=True).to_dict()


def record(kick_zero_s: float, width_s: float = 102.6e-12, f_hz: float = 2.01e9, bank: int = 32, dac: int = 91) -> dict:
    return {"params": {"kick_zero_s": kick_zero_s, "pull": switch_curve()},
            "record": {"pull_point": {"bank": bank, "dac": dac}, "free_period_s": 1 / f_hz,
                       "closed_loop": {"pol": 1}, "lock": {"zero_s": -T0 / 2},
                       "kick": {"slope_at_zero": 0.409, "peak_pull_s": [-65.5e-12, 47.2e-12],
                                "pulse_width_s": width_s}}}


def test_the_figures_of_one_record():
    # the kick's zero 16.9 ps before the pol = 1 zero, wrapped to +233.1 ps in the switch's phase
    f = views.figures(record(m.wrap(-T0 / 2 - 16.9e-12, T0)))
    assert f["kick_zero_ps"] == pytest.approx(233.1, abs=1e-9)
    assert f["kick_from_switch_ps"] == pytest.approx(-16.9, abs=1e-9)      # before: negative, across the wrap
    assert f["switch_zero_ps"] == pytest.approx(-250.0)
    assert f["kick_peak_pos_ps"] == pytest.approx(47.2) and f["kick_peak_neg_ps"] == pytest.approx(-65.5)
    assert f["switch_peak_pos_ps"] == pytest.approx(20 * math.sin(0.4 * math.pi))   # the samples' largest
    assert f["switch_peak_neg_ps"] == pytest.approx(-20 * math.sin(0.4 * math.pi))
    # the switch's slope at -T0/2 from the samples at -250 and -225 ps
    assert f["switch_slope"] == pytest.approx(20 * math.sin(0.2 * math.pi) / 25, rel=1e-9)
    assert f["kick_slope"] == 0.409 and f["kick_width_ps"] == pytest.approx(102.6)
    assert f["f_free_ghz"] == pytest.approx(2.01) and (f["bank"], f["dac"], f["pol"]) == (32, 91, 1)


def test_the_table_gives_the_extraction_less_the_schematic():
    s = record(m.wrap(-T0 / 2 - 16.9e-12, T0))
    e = record(-T0 / 2 + 3e-12, width_s=107.6e-12, f_hz=1.99e9)
    rows = {r["key"]: r for r in views.table(s, e)}
    assert rows["kick_width_ps"]["difference"] == pytest.approx(5.0)
    assert rows["kick_width_ps"]["schematic"] == pytest.approx(102.6)
    assert rows["kick_width_ps"]["extracted"] == pytest.approx(107.6)
    assert rows["kick_from_switch_ps"]["difference"] == pytest.approx(19.9)   # -16.9 -> +3.0
    assert rows["kick_zero_ps"]["difference"] == pytest.approx(19.9)          # +233.1 -> -247.0, across the wrap
    assert rows["f_free_ghz"]["difference"] == pytest.approx(-0.02)
    assert rows["kick_slope"]["difference"] == 0 and rows["bank"]["difference"] == 0
    assert [r["key"] for r in views.table(s, e)] == [k for k, *_ in views.ROWS]
    text = views.render(views.table(s, e))
    assert "+5.00" in text and "+19.90" in text and "kick's width at its port" in text


@pytest.mark.parametrize("path", ["record.kick.pulse_width_s", "params.kick_zero_s", "record.lock.zero_s",
                                  "record.closed_loop.pol", "record.free_period_s", "params.pull",
                                  "record.kick.peak_pull_s", "record.pull_point.dac"])
def test_a_missing_figure_fails(path):
    e = record(-T0 / 2)
    *parents, last = path.split(".")
    node = e
    for key in parents:
        node = node[key]
    del node[last]
    with pytest.raises(views.ViewsFailed, match=f"extracted view.*{last}"):
        views.table(record(-T0 / 2), e)


def test_a_garbled_figure_or_other_codes_fail():
    bad = record(-T0 / 2)
    bad["record"]["kick"]["slope_at_zero"] = float("nan")
    with pytest.raises(views.ViewsFailed, match="schematic view.*slope_at_zero"):
        views.table(bad, record(-T0 / 2))
    bad = record(-T0 / 2)
    bad["record"]["kick"]["peak_pull_s"] = [1e-12]
    with pytest.raises(views.ViewsFailed, match="peak_pull_s"):
        views.figures(bad)
    bad = record(-T0 / 2)
    bad["record"]["closed_loop"]["pol"] = True
    with pytest.raises(views.ViewsFailed, match="pol"):
        views.figures(bad)
    with pytest.raises(views.ViewsFailed, match="different codes"):
        views.table(record(-T0 / 2), record(-T0 / 2, dac=92))
    with pytest.raises(views.ViewsFailed):
        views.figures([])


# ---- benches/pair_views.py: what it refuses before any deck ----

def pair_views(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pair_views.py"), *args], cwd=ROOT,
                          capture_output=True, text=True, env=env or dict(os.environ), timeout=120)


def test_without_the_extraction_the_command_fails_clearly(tmp_path):
    cfg = tmp_path / "cfg.toml"
    cfg.write_text('[[cell]]\nname = "bank_inj"\nextracted = "build/layout/bank_inj_merged.spice"\n')
    out = pair_views("--corner", "typical", "--config", str(cfg))
    assert out.returncode == 1 and "inj_pair no [[cell]] with an extracted netlist" in out.stderr
    assert "no fallback" in out.stderr and out.stdout == ""
    cfg.write_text(f'[[cell]]\nname = "inj_pair"\nextracted = "{tmp_path / "inj_pair_merged.spice"}"\n')
    out = pair_views("--corner", "typical", "--config", str(cfg))
    assert out.returncode == 1 and "inj_pair_merged.spice is missing" in out.stderr and out.stdout == ""


def test_under_signoff_the_command_refuses():
    out = pair_views("--corner", "typical", env=dict(os.environ, SIGNOFF_HEADER="h.spice"))
    assert out.returncode == 1 and "outside signoff only" in out.stderr


def test_the_same_views_configuration_names_the_schematic(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import pair_views as pv
    cfg = tmp_path / "cfg.toml"
    cfg.write_text((ROOT / "signoff" / "onilck.toml").read_text() + pv.SAME_CELL)
    assert pv.extraction(cfg) == ROOT / "circuits" / "inj_pair.sp"
    cfg.write_text("[[cell]\n")
    with pytest.raises(pv.ViewsRunFailed, match="cannot read"):
        pv.extraction(cfg)


def test_a_view_refuses_a_garbled_or_missing_message():
    sys.path.insert(0, str(ROOT / "benches"))
    import pair_views as pv
    good = json.dumps({"kind": "located", "bank": 32, "code": 91.4})
    assert pv.Channel(io.StringIO(), io.StringIO(good + "\n")).expect("located")["bank"] == 32
    for text in ["", "not json\n", json.dumps({"kind": "final", "bank": 32, "code": 91.0}) + "\n",
                 json.dumps({"kind": "located", "bank": 64, "code": 91.0}) + "\n",
                 json.dumps({"kind": "located", "bank": 3, "code": "91"}) + "\n"]:
        with pytest.raises(pv.ViewsRunFailed):
            pv.Channel(io.StringIO(), io.StringIO(text)).expect("located")
    with pytest.raises(pv.ViewsRunFailed, match="scan again"):
        pv.Channel(io.StringIO(), io.StringIO(json.dumps({"kind": "final", "bank": 3, "code": 9.0}) + "\n")).expect("final")
    out = io.StringIO()
    pv.Channel(out, io.StringIO()).send("located", bank=3, code=9.5)
    assert out.getvalue().startswith(pv.MESSAGE) and json.loads(out.getvalue()[len(pv.MESSAGE):])["code"] == 9.5


def test_both_views_scan_again_at_the_extractions_landing(tmp_path, monkeypatch):
    """measure_view with the measurement and the logic faked: the extracted view sends the codes its
    locate and its cold start found, and a rescan when the cold start lands more than DAC_TOL codes
    off; the schematic view scans at the codes it is sent, and again where it is told."""
    import dataclasses
    sys.path.insert(0, str(ROOT / "benches"))
    import pair_views as pv

    @dataclasses.dataclass(frozen=True)
    class FakeParams:
        walk_s: float
        pull: object = None

        def to_dict(self):
            return {"walk_s": self.walk_s}

    calls = []

    def measure(run, processes, log, locate, with_kick, var_codes):
        bank, code = locate(None)
        return FakeParams(20e-15), {"pull_point": {"bank": int(bank), "dac": int(round(code))}, "placeholders": {}}

    def remeasure(run, params, record, bank, code, processes, log, with_kick):
        calls.append((bank, code))
        return params, dict(record, pull_point={"bank": int(bank), "dac": int(round(code))})

    monkeypatch.setattr(pv.measure_params, "measure", measure)
    monkeypatch.setattr(pv.measure_params, "remeasure_pull", remeasure)
    monkeypatch.setattr(pv.measure_params, "zeros_record", lambda pull: [])

    class Bench:
        def __init__(self, landings):
            self.landings = list(landings)

        def cold_start(self, params, work):
            bank, code = self.landings.pop(0)
            return {}, {"bank": bank, "code": code, "pol": 1, "lock_zero_ps": -250.0, "e_lock_ps": -249.0}

    out = io.StringIO()
    run = pv.view_run("typical", "extracted", ROOT / "signoff" / "onilck.toml", tmp_path)
    doc = pv.measure_view(run, "extracted", 1, pv.Channel(out, io.StringIO()),
                          Bench([(32, 91.9), (32, 97.0), (32, 96.8)]), lambda s: None)
    sent = [json.loads(line[len(pv.MESSAGE):]) for line in out.getvalue().splitlines()]
    assert [(m["kind"], m["bank"], m["code"]) for m in sent] == [("located", 32, 91.9), ("final", 32, 97.0)]
    assert sent[1]["rescan"] is True and calls == [(32, 97.0)]
    assert doc["record"]["pull_point"] == {"bank": 32, "dac": 97} and doc["params"]["walk_s"] == 0.0
    assert doc["record"]["landing_check"]["landed_after"] == [32, 96.8]
    # within DAC_TOL codes: no rescan
    calls.clear()
    out = io.StringIO()
    pv.measure_view(run, "extracted", 1, pv.Channel(out, io.StringIO()), Bench([(32, 91.9), (32, 93.5)]),
                    lambda s: None)
    assert json.loads(out.getvalue().splitlines()[1][len(pv.MESSAGE):])["rescan"] is False and calls == []
    # the schematic view: the codes it is sent, whatever its own cold start finds
    told = "\n".join(json.dumps(m) for m in ({"kind": "located", "bank": 33, "code": 79.6},
                                             {"kind": "final", "bank": 33, "code": 80.2, "rescan": True})) + "\n"
    run = pv.view_run("typical", "schematic", ROOT / "signoff" / "onilck.toml", tmp_path)
    doc = pv.measure_view(run, "schematic", 1, pv.Channel(io.StringIO(), io.StringIO(told)),
                          Bench([(30, 60.0), (30, 61.0)]), lambda s: None)
    assert calls == [(33, 80.2)] and doc["record"]["pull_point"] == {"bank": 33, "dac": 80}
    assert doc["record"]["view"]["inj_pair"] == "circuits/inj_pair.sp"
