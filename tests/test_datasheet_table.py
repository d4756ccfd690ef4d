"""Tests of docs/datasheet_table.py: a small sign-off run's files give a known table; a missing file,
a missing column, a garbled value or a row without a verdict fails and leaves the datasheet as it
was."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module():
    spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "docs" / "datasheet_table.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


LIMITS = """
kind = "models"
kit = "nokit"
[[corner]]
name = "typical"
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "range_low"
figure = "tuning.f_lowest_ghz"
max = 1.96
unit = "GHz"
about = "Lowest frequency"
[[spec]]
name = "track_bw"
figure = "model.track_bw_mhz"
min = 5
max = 12
unit = "MHz"
[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.0
unit = "ps"
stretch = true
about = "Jitter, stretch"
[[spec]]
name = "pd_offset"
figure = "pd.offset_ps"
max = 3
unit = "ps"
samples = 3
[[spec]]
name = "slack_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
"""

VALUES = """row,where,value,unit,netlist
range_low,typical,1.7,GHz,schematic
range_low,slow,1.64,GHz,schematic
range_low,fast,1.76,GHz,schematic
track_bw,fast,11.2,MHz,schematic
track_bw,typical,10.2,MHz,schematic
track_bw,slow,8.5,MHz,schematic
jitter_stretch,typical,0.405,ps,schematic
pd_offset,typical sample 1,0.5,ps,schematic
pd_offset,typical sample 2,1.3,ps,schematic
pd_offset,typical sample 3,0.2,ps,schematic
"""

TABLE_MD = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency | at most 1.96 | 1.76 | GHz | fast | 1.64 | 1.76 | met on the schematic |
| track_bw | 5 to 12 | 11.2 | MHz | typical | 8.5 | 11.2 | met on the schematic |
| Jitter, stretch | at most 1 | 0.405 | ps | typical | 0.405 | 0.405 | met on the schematic (stretch) |
| pd_offset | at most 3 | 1.3 | ps | typical sample 2 | 0.2 | 1.3 | met on the schematic |
| slack_setup | at least 0 |  | ns |  |  |  | not measured |
"""


def report(items):
    return json.dumps({"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": items}}})


ITEMS = [{"name": "range_low", "status": "pass", "text": ""},
         {"name": "track_bw", "status": "fail", "text": ""},
         {"name": "pd_offset", "status": "pass", "text": ""},
         {"name": "slack_setup", "status": "error", "text": "", "pending": "the flow script is not built yet"}]


OWN = """
[[spec]]
name = "cold_start_phases"
figure = "model.coldstart_phases_worst_us"
max = 20
unit = "us"
"""


def make_run(tmp_path, values=VALUES, table_md=TABLE_MD, items=ITEMS, layout=False, own=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    cell = '[[cell]]\nname = "bank_inj"\nlayout = "build/x.gds"\n' if layout else ""
    (tmp_path / "signoff" / "demo.toml").write_text('include = "signoff/demo.limits.toml"\n' + cell + own)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if table_md is not None:
        (run / "spec" / "table.md").write_text(table_md)
    if items is not None:
        (run / "report.json").write_text(report(items))
    return run


def cells(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"| demo: {name} |"))
    return [c.strip() for c in line.strip().strip("|").split("|")]


def test_known_table(tmp_path):
    mod = module()
    run = make_run(tmp_path)
    text = mod.table("the test run of commit 0000000", {"demo": run}, root=tmp_path)
    assert text.startswith(mod.BEGIN) and text.endswith(mod.END)
    assert "the test run of commit 0000000" in text
    assert "demo: SIGNOFF OPEN" in text
    # min, typ (the typical corner's), max, whatever order the lines came in
    assert cells(text, "range_low") == ["demo: range_low", "`tuning.f_lowest_ghz`", "≤ 1.96 GHz", "1.64", "1.7",
                                        "1.76", "typical, slow, fast", "met",
                                        "transistors, schematic (estimated wire loads)"]
    row = cells(text, "track_bw")
    assert row[2:8] == ["5 to 12 MHz", "8.5", "10.2", "11.2", "typical, slow, fast", "FAILED"]
    assert row[8] == "model (parameters from schematic transistor runs)"
    # samples: typ is the typical samples' median, min and max over them
    row = cells(text, "pd_offset")
    assert row[3:7] == ["0.2", "0.5", "1.3", "typical, 3 values"]
    assert row[8] == "schematic (bbpd alone)"
    # a stretch row copies signoff's status; a pending row its reason; no value: a dash
    assert cells(text, "jitter_stretch")[7] == "stretch, gates nothing: met on the schematic (stretch)"
    row = cells(text, "slack_setup")
    assert row[3:7] == ["—", "—", "—", "not measured"]
    assert row[7] == "open (pending: the flow script is not built yet)"
    assert row[8] == "routed netlist (OpenROAD flow)"


def test_the_drawn_bank_changes_the_source(tmp_path):
    mod = module()
    run = make_run(tmp_path, layout=True)
    text = mod.table("run", {"demo": run}, root=tmp_path)
    assert cells(text, "range_low")[8] == "transistors, bank_inj extracted (other blocks schematic)"
    assert cells(text, "track_bw")[8] == "model (parameters from transistor runs, bank_inj extracted)"
    assert mod.source("bank", set(), {"layout"}) == "extracted layout (bank_inj alone)"
    assert mod.source("bank", set(), {"schematic"}) == "schematic (bank_inj alone)"
    assert mod.source("kick", set(), {"layout"}) == "extracted layout (inj_pair alone)"
    # two drawn cells, named in one order whatever the order given
    both = "transistors, bank_inj and inj_pair extracted (other blocks schematic)"
    assert mod.source("tuning", {"inj_pair", "bank_inj"}, set()) == both
    assert mod.source("tuning", {"bank_inj", "inj_pair"}, set()) == both
    assert mod.source("loop", set(), set(), "loop.agree_pct") == \
        "model against transistors, schematic (estimated wire loads)"
    with pytest.raises(mod.TableError):
        mod.source("nobench", set(), set())


def test_the_datasheet_is_rewritten_between_the_markers(tmp_path):
    mod = module()
    run = make_run(tmp_path)
    sheet = tmp_path / "ds.md"
    sheet.write_text(f"# head\n\n{mod.BEGIN}\nold\n{mod.END}\n\n## tail\n")
    text = mod.table("run", {"demo": run}, root=tmp_path)
    mod.rewrite(sheet, text)
    doc = sheet.read_text()
    assert doc.startswith("# head\n\n" + mod.BEGIN) and doc.endswith(mod.END + "\n\n## tail\n")
    assert "old" not in doc and doc.count(mod.BEGIN) == 1
    sheet.write_text("no markers\n")
    with pytest.raises(mod.TableError):
        mod.rewrite(sheet, text)


@pytest.mark.parametrize("what", ["values", "table_md", "items"])
def test_a_missing_file_fails(tmp_path, what):
    mod = module()
    run = make_run(tmp_path, **{what: None})
    with pytest.raises(mod.TableError):
        mod.table("run", {"demo": run}, root=tmp_path)


@pytest.mark.parametrize("values", [
    VALUES.replace("row,where,value,unit,netlist", "row,where,unit,netlist").replace(",1.7,", ","),  # no value column
    VALUES.replace("row,where,value,unit,netlist", "row,place,value,unit,netlist"),                  # renamed column
    VALUES.replace("1.64", "abc"),                                                                   # not a number
    VALUES.replace("1.64", "nan"),                                                                   # not finite
    VALUES.replace("range_low,slow,", ",slow,"),                                                    # empty row name
])
def test_a_missing_column_or_garbled_value_fails(tmp_path, values):
    mod = module()
    run = make_run(tmp_path, values=values)
    with pytest.raises(mod.TableError):
        mod.table("run", {"demo": run}, root=tmp_path)


def test_a_row_without_a_verdict_fails(tmp_path):
    mod = module()
    run = make_run(tmp_path, items=[i for i in ITEMS if i["name"] != "track_bw"])
    with pytest.raises(mod.TableError):
        mod.table("run", {"demo": run}, root=tmp_path)
    (run / "report.json").write_text("{}")
    with pytest.raises(mod.TableError):
        mod.table("run", {"demo": run}, root=tmp_path)


def test_main_fails_and_leaves_the_datasheet(tmp_path):
    mod = module()
    sheet = tmp_path / "ds.md"
    before = f"{mod.BEGIN}\nold\n{mod.END}\n"
    sheet.write_text(before)
    assert mod.main(["--run", "r", "--config", f"demo={tmp_path / 'none'}", "--datasheet", str(sheet)]) == 1
    assert sheet.read_text() == before
    assert mod.main(["--run", "r", "--config", "demo", "--datasheet", str(sheet)]) == 1


def test_the_configurations_own_rows_follow_the_locked_ones(tmp_path):
    mod = module()
    values = VALUES + "cold_start_phases,typical,13.2,us,schematic\ncold_start_phases,slow,15.8,us,schematic\n"
    items = ITEMS + [{"name": "cold_start_phases", "status": "pass", "text": ""}]
    run = make_run(tmp_path, values=values, items=items, own=OWN)
    text = mod.table("run", {"demo": run}, root=tmp_path)
    assert cells(text, "cold_start_phases")[2:8] == ["≤ 20 us", "13.2", "13.2", "15.8",
                                                     "typical, slow: " + mod.WHAT["cold_start_phases"], "met"]
    names = [l.split("|")[1].strip() for l in text.splitlines() if l.startswith("| demo: ")]
    assert names[-1] == "demo: cold_start_phases" and names.index("demo: range_low") == 0
    # an own row that the run gave no verdict fails as a locked one does
    (tmp_path / "b").mkdir()
    run2 = make_run(tmp_path / "b", values=values, items=ITEMS, own=OWN)
    with pytest.raises(mod.TableError):
        mod.table("run", {"demo": run2}, root=tmp_path / "b")


def test_one_start_phase_rows_give_no_max(tmp_path):
    # the cold start of one start phase a corner: each corner's value and what it is, no min or max;
    # the worst over start phases keeps them, with what it is
    mod = module()
    own = OWN + """
[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 20
unit = "us"
"""
    values = (VALUES + "cold_start,typical,11.9,us,schematic\ncold_start,fast,14.4,us,schematic\n"
              "cold_start,slow,10.5,us,schematic\ncold_start_phases,typical,13.2,us,schematic\n"
              "cold_start_phases,slow,15.8,us,schematic\n")
    items = ITEMS + [{"name": "cold_start", "status": "pass", "text": ""},
                     {"name": "cold_start_phases", "status": "pass", "text": ""}]
    run = make_run(tmp_path, values=values, items=items, own=own)
    text = mod.table("run", {"demo": run}, root=tmp_path)
    row = cells(text, "cold_start")
    assert row[3:6] == ["—", "11.9", "—"]
    assert row[6] == "typical 11.9, slow 10.5, fast 14.4: " + mod.PER_CORNER["cold_start"]
    row = cells(text, "cold_start_phases")
    assert row[3:6] == ["13.2", "13.2", "15.8"] and row[6].endswith(mod.WHAT["cold_start_phases"])


def test_a_row_at_several_supplies_gives_each_value_and_no_typ(tmp_path):
    # the drift bench's rows run at 1.14 and 1.26 V at every corner: each corner's value at each
    # supply, in the corners' order, min and max over them all, no typ; the worst is the least
    mod = module()
    own = """
[[spec]]
name = "drift_room_heating"
figure = "drift.margin_up_pct"
min = 0
unit = "%"
at = {vdd = [1.14, 1.26]}
"""
    values = (VALUES + "drift_room_heating,fast vdd=1.26,0.264,%,schematic\n"
              "drift_room_heating,typical vdd=1.14,0.202,%,schematic\n"
              "drift_room_heating,fast vdd=1.14,0.128,%,schematic\n"
              "drift_room_heating,typical vdd=1.26,0.356,%,schematic\n")
    items = ITEMS + [{"name": "drift_room_heating", "status": "pass", "text": ""}]
    run = make_run(tmp_path, values=values, items=items, own=own)
    row = cells(module().table("run", {"demo": run}, root=tmp_path), "drift_room_heating")
    assert row[2:6] == ["≥ 0 %", "0.128", "—", "0.356"]
    assert row[6] == "typical 1.14 V 0.202, typical 1.26 V 0.356, fast 1.14 V 0.128, fast 1.26 V 0.264"
    assert row[8].startswith("transistors")
