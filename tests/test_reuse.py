"""onilck.ngspice's reuse of identical self-contained decks (reused_run, netlist_subset)."""

import dataclasses

import pytest

from onilck import ngspice
from onilck.ngspice import Run, SimulationFailed

NETLIST = """* cells as signoff writes them
.subckt coil a b
L1 a b 1n
.ends coil
.subckt helper a y
R1 a y 1k
.ends helper
.subckt pulse_gen ref inj
X1 ref inj helper
.ends pulse_gen
.subckt bbpd clk d
R1 clk d 2k
.ends bbpd
"""


def _project(tmp_path, monkeypatch, signoff: bool):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "build" / "spiceinit").mkdir(parents=True)
    (tmp_path / "build" / "spiceinit" / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "circuits").mkdir()
    for cell in ("coil", "bbpd", "pulse_gen"):
        (tmp_path / "circuits" / f"{cell}.sp").write_text(f".subckt {cell} a b\n.ends {cell}\n")
    (tmp_path / "circuits" / "osc.sp").write_text(".subckt osc a\n.ends osc\n")
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    netlist = None
    if signoff:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(NETLIST)
    calls = []

    def fake_run(self, deck, needs, timeout_s):
        calls.append(deck)
        text = deck.read_text()
        for line in text.splitlines():
            if line.startswith("write "):
                (deck.parent / line.split()[1]).write_text(f"raw of {deck.name}: {len(text)}\n")
        return "x_v = 1.5\n"
    monkeypatch.setattr(Run, "_run", fake_run)
    return Run("typical", header, netlist, tmp_path / "run" / "a", 1.2, 27.0), calls


BODY = "V1 a 0 1\n.control\nop\nwrite out.raw v(a)\n.endc"


@pytest.mark.parametrize("signoff", [False, True])
def test_an_identical_deck_runs_once_and_its_files_come_back(tmp_path, monkeypatch, signoff):
    run, calls = _project(tmp_path, monkeypatch, signoff)
    other = dataclasses.replace(run, folder=tmp_path / "run" / "b")
    t1 = run.simulate("d", BODY, needs=("x_v",), cells=["coil"], levels=["osc"], reuse=True)
    t2 = other.simulate("d", BODY, needs=("x_v",), cells=["coil"], levels=["osc"], reuse=True)
    assert t1 == t2 == "x_v = 1.5\n"
    assert len(calls) == 1
    assert (other.folder / "out.raw").read_text() == (run.folder / "out.raw").read_text()
    assert (other.folder / "d.log").read_text() == t1
    # a different body, level or corner header is a new run
    other.simulate("d", BODY.replace("1\n", "2\n", 1), cells=["coil"], levels=["osc"], reuse=True)
    (tmp_path / "circuits" / "osc.sp").write_text(".subckt osc a b\n.ends osc\n")
    other.simulate("d", BODY, cells=["coil"], levels=["osc"], reuse=True)
    run.header.write_text("* typical\n.temp 100\n.param vdd=1.2\n")
    other.simulate("d", BODY, cells=["coil"], levels=["osc"], reuse=True)
    assert len(calls) == 4
    # the header's comments alone do not make a new run
    run.header.write_text("* another comment\n.temp 100\n.param vdd=1.2\n")
    other.simulate("d", BODY, cells=["coil"], levels=["osc"], reuse=True)
    assert len(calls) == 4


def test_a_cell_the_deck_does_not_hold_leaves_its_key_alone(tmp_path, monkeypatch):
    # signoff's netlist: a planted change in pulse_gen reruns the decks with pulse_gen only
    run, calls = _project(tmp_path, monkeypatch, signoff=True)
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    run.simulate("e", BODY, cells=["pulse_gen"], levels=[], reuse=True)
    run.netlist.write_text(NETLIST.replace("X1 ref inj helper", "X1 ref inj helper\nR2 ref inj 5k"))
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 2
    run.simulate("e", BODY, cells=["pulse_gen"], levels=[], reuse=True)
    assert len(calls) == 3
    # and a change in a helper subcircuit reaches every deck
    run.netlist.write_text(NETLIST.replace("R1 a y 1k", "R1 a y 2k"))
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 4


def test_netlist_subset_keeps_the_asked_cells_helpers_and_global_lines():
    text = ".param k=2\n" + NETLIST
    sub = ngspice.netlist_subset(text, ["pulse_gen"])
    assert ".subckt pulse_gen" in sub and ".subckt helper" in sub and ".param k=2" in sub
    assert ".subckt coil" not in sub and ".subckt bbpd" not in sub and "L1 a b" not in sub
    assert "*" not in sub
    with pytest.raises(SimulationFailed):
        ngspice.netlist_subset(".subckt\n.ends\n", ["coil"])


def test_a_failed_run_stores_nothing_and_runs_again(tmp_path, monkeypatch):
    run, calls = _project(tmp_path, monkeypatch, signoff=False)

    def failing(self, deck, needs, timeout_s):
        calls.append(deck)
        raise SimulationFailed("ngspice failed")
    monkeypatch.setattr(Run, "_run", failing)
    for _ in range(2):
        with pytest.raises(SimulationFailed):
            run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 2


def test_a_run_that_writes_less_than_its_deck_names_fails(tmp_path, monkeypatch):
    run, calls = _project(tmp_path, monkeypatch, signoff=False)
    monkeypatch.setattr(Run, "_run", lambda self, deck, needs, t: "x_v = 1\n")
    with pytest.raises(SimulationFailed):
        run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    with pytest.raises(SimulationFailed):                # nor may it write outside its folder
        run.simulate("d", BODY.replace("out.raw", "../out.raw"), cells=["coil"], levels=[], reuse=True)


def test_a_stored_log_with_an_error_still_fails(tmp_path, monkeypatch):
    run, calls = _project(tmp_path, monkeypatch, signoff=False)
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    (store,) = (tmp_path / "build" / "shared" / "decks").iterdir()
    (store / "log").write_text("Error: garbled\n")
    with pytest.raises(SimulationFailed):
        run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)


def test_a_copy_of_the_project_reuses_the_runs_of_the_original(tmp_path, monkeypatch):
    # signoff's start-up file names the project's root on the sourcepath: a fault's copy has its own
    run, calls = _project(tmp_path, monkeypatch, signoff=False)
    init = tmp_path / "build" / "spiceinit" / ".spiceinit"
    init.write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{tmp_path}' )\n")
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    copy = tmp_path / "copy"
    import shutil
    shutil.copytree(tmp_path / "circuits", copy / "circuits")
    shutil.copytree(tmp_path / "build", copy / "build")
    (copy / "build" / "spiceinit" / ".spiceinit").write_text(
        f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{copy}' )\n")
    monkeypatch.setattr(ngspice, "ROOT", copy)
    header = copy / "header.spice"
    header.write_text(run.header.read_text())
    other = Run("typical", header, None, copy / "run", 1.2, 27.0)
    other.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 1
    (copy / "build" / "spiceinit" / ".spiceinit").write_text("set num_threads=2\n")   # a real change
    other.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 2


def test_a_file_the_netlist_includes_is_part_of_the_key(tmp_path, monkeypatch):
    # an extracted view that signoff's netlist includes by path: a change in it is a new run
    run, calls = _project(tmp_path, monkeypatch, signoff=True)
    view = tmp_path / "bank_rc.spice"
    view.write_text(".subckt bank_rc a b\nC1 a b 1f\n.ends bank_rc\n")
    run.netlist.write_text(NETLIST + f'.include "{view}"\n')
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 1
    view.write_text(".subckt bank_rc a b\nC1 a b 2f\n.ends bank_rc\n")
    run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
    assert len(calls) == 2
    view.unlink()                                     # a missing include fails, no key is made
    with pytest.raises(SimulationFailed):
        run.simulate("d", BODY, cells=["coil"], levels=[], reuse=True)
