"""onilck.ngspice: outside signoff each cell is simulated from the file signoff simulates; each deck's own
wall and CPU seconds."""

import subprocess
import sys
import time
from pathlib import Path

import pytest

from onilck import ngspice
from onilck.ngspice import ROOT, SimulationFailed


def config(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cfg.toml"
    path.write_text(text)
    return path


def test_a_drawn_cell_comes_from_its_extracted_netlist_the_others_from_circuits(tmp_path):
    built = tmp_path / "bank_extracted.spice"
    built.write_text(".subckt bank_inj a b\n.ends\n")
    cfg = config(tmp_path, f'[[cell]]\nname = "bank_inj"\nextracted = "{built}"\n')
    files = ngspice.cell_files(["coil", "bank_inj", "varactor"], cfg)
    assert files == [ROOT / "circuits" / "coil.sp", built, ROOT / "circuits" / "varactor.sp"]


def test_a_cell_without_an_extracted_key_stays_its_schematic(tmp_path):
    cfg = config(tmp_path, '[[cell]]\nname = "bank_inj"\nlayout = "x.gds"\n')
    assert ngspice.cell_files(["bank_inj"], cfg) == [ROOT / "circuits" / "bank_inj.sp"]


def test_a_missing_extracted_netlist_fails(tmp_path):
    cfg = config(tmp_path, f'[[cell]]\nname = "bank_inj"\nextracted = "{tmp_path / "none.spice"}"\n')
    with pytest.raises(SimulationFailed, match="bank_inj"):
        ngspice.cell_files(["bank_inj"], cfg)


def test_a_garbled_or_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        ngspice.cell_files(["coil"], config(tmp_path, "[[cell]\nname = 1"))
    with pytest.raises(SimulationFailed):
        ngspice.cell_files(["coil"], tmp_path / "absent.toml")


def test_a_drawn_cell_named_schematic_comes_from_circuits_and_the_run_carries_it(tmp_path):
    built = tmp_path / "bank_extracted.spice"
    built.write_text(".subckt bank_inj a b\n.ends\n")
    cfg = config(tmp_path, f'[[cell]]\nname = "bank_inj"\nextracted = "{built}"\n')
    assert ngspice.cell_files(["coil", "bank_inj"], cfg, schematic=("bank_inj",)) == [
        ROOT / "circuits" / "coil.sp", ROOT / "circuits" / "bank_inj.sp"]
    # the Run's field reaches every deck it writes (the Params' decks are Run.simulate's)
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    run = ngspice.Run("t", header, None, tmp_path, 1.2, 27.0, config=cfg)
    assert f'"{built}"' in run.includes(levels=[], cells=["bank_inj"])
    import dataclasses
    sub = dataclasses.replace(run, folder=tmp_path / "sub", schematic=("bank_inj",))
    text = sub.includes(levels=[], cells=["bank_inj"])
    assert f'"{ROOT / "circuits" / "bank_inj.sp"}"' in text and str(built) not in text


def test_schematic_naming_no_cell_fails_and_under_signoff_it_is_refused(tmp_path):
    with pytest.raises(SimulationFailed, match="inj_par"):
        ngspice.cell_files(["coil"], config(tmp_path, ""), schematic=("inj_par",))
    with pytest.raises(SimulationFailed):
        ngspice.cell_files(["coil"], config(tmp_path, ""), schematic="inj_pair")
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    run = ngspice.Run("t", header, tmp_path / "cells.spice", tmp_path, 1.2, 27.0, schematic=("inj_pair",))
    with pytest.raises(SimulationFailed, match="under signoff"):
        run.includes()


def test_the_project_configuration_names_the_drawn_bank():
    files = ngspice.cell_files()
    assert files[ngspice.CELLS.index("bank_inj")] == ROOT / "build" / "layout" / "bank_inj_merged.spice"
    assert files[ngspice.CELLS.index("osc_core")] == ROOT / "circuits" / "osc_core.sp"


def test_header_sets_reads_a_param_line(tmp_path):
    from onilck import ngspice as ng
    h = tmp_path / "h.spice"
    h.write_text(".temp 27\n.param vdd=1.2\n.PARAM   coil_q = 10\n")
    assert ng.header_sets(h, "coil_q") and ng.header_sets(h, "vdd")
    h.write_text(".temp 27\n.param vdd=1.2 coil_q=12\n")
    assert ng.header_sets(h, "coil_q")
    h.write_text(".temp 27\n.param vdd=1.2\n* .param coil_q=10 (a comment)\n.param my_coil_q=3\n")
    assert not ng.header_sets(h, "coil_q")
    with pytest.raises(ng.SimulationFailed):
        ng.header_sets(tmp_path / "missing.spice", "coil_q")


def test_includes_add_the_coil_default_only_where_the_header_sets_none(tmp_path):
    from onilck import ngspice as ng
    h = tmp_path / "h.spice"
    h.write_text(".temp 27\n.param vdd=1.2\n")
    run = ng.Run("x", h, tmp_path / "cells.spice", tmp_path, 1.2, 27.0)
    assert ".param coil_q=11" in run.includes().splitlines()
    h.write_text(".temp 27\n.param vdd=1.2\n.param coil_q=10\n")
    assert not any("coil_q" in line for line in run.includes().splitlines())


# ---- each deck's own wall and CPU seconds ---------------------------------------------------------

BUSY_THEN_IDLE = ("import time\n"
                  "t = time.process_time()\n"
                  "while time.process_time() - t < 0.4:\n"
                  "    pass\n"
                  "time.sleep(0.4)\n")


def test_a_process_own_cpu_seconds_not_its_wall_time():
    """0.4 s of CPU then 0.4 s asleep: CPU about 0.4 (not the 0.8 of wall time, nor twice 0.4)."""
    started = time.monotonic()
    proc = subprocess.Popen([sys.executable, "-c", BUSY_THEN_IDLE])
    code, cpu = ngspice._wait_timed(proc)
    wall = time.monotonic() - started
    assert code == 0
    assert 0.35 < cpu < 0.6
    assert wall > 0.75


def test_a_failing_process_returns_its_exit_code_and_a_hung_one_is_killed():
    code, _ = ngspice._wait_timed(subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"]))
    assert code == 3
    proc = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    with pytest.raises(subprocess.TimeoutExpired):
        ngspice._wait_timed(proc, timeout_s=0.3)
    assert proc.returncode is not None


def test_each_deck_time_is_recorded_and_printed(capsys, tmp_path):
    start = len(ngspice.DECK_TIMES)
    ngspice._record_time(tmp_path / "caps" / "caps.sp", 5.04, 4.96)
    ngspice._record_time(tmp_path / "pd" / "pd.sp", 1.0, 0.5)
    got = ngspice.deck_times_since(start)
    assert [g["cpu_s"] for g in got] == [4.96, 0.5] and [g["wall_s"] for g in got] == [5.04, 1.0]
    assert got[0]["deck"].endswith("caps/caps.sp")
    err = capsys.readouterr().err
    assert "caps/caps.sp: 5.0 s wall, 5.0 s CPU" in err and "pd/pd.sp: 1.0 s wall, 0.5 s CPU" in err


def test_a_session_whose_process_does_not_end_after_quit_is_killed(tmp_path, monkeypatch):
    # a stand-in for ngspice that answers each echo, then neither ends nor closes its output at quit
    fake = tmp_path / "stuck-ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys, time\n"
                    "for line in sys.stdin:\n"
                    "    if line.startswith('echo '):\n"
                    "        print(line[5:].strip(), flush=True)\n"
                    "time.sleep(120)\n")
    fake.chmod(0o755)
    (tmp_path / "h.spice").write_text("* no kit\n")
    run = ngspice.Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    monkeypatch.setattr(ngspice, "CLOSE_WAIT_S", 1.0)
    started = time.monotonic()
    with ngspice.Session(run, "stuck", "", levels=[], cells=[], program=str(fake)) as s:
        assert s.command(["echo x"]) == "x\n"
    assert time.monotonic() - started < 20          # not its 120 s
    assert s.proc.returncode == -9                  # killed
    entry = ngspice.DECK_TIMES[-1]
    assert entry["deck"].endswith("stuck.sp") and entry["cpu_s"] != entry["cpu_s"]   # no CPU figure
