"""onilck.shared: one computation for two benches, keyed by what it depends on."""

import threading
import time

import pytest

from onilck import shared
from onilck.ngspice import Run


def _project(tmp_path):
    (tmp_path / "onilck").mkdir()
    (tmp_path / "onilck" / "a.py").write_text("x = 1\n")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "tank.sp").write_text(".subckt tank a b\n.ends\n")
    header = tmp_path / "typical.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    return Run("typical", header, None, tmp_path / "run", 1.2, 27.0)


def test_computed_once_then_read(tmp_path):
    run = _project(tmp_path)
    calls = []
    compute = lambda: calls.append(1) or {"v": 0.1 + 0.2}
    first, here1 = shared.once("m", run, compute, root=tmp_path)
    second, here2 = shared.once("m", run, compute, root=tmp_path)
    assert (here1, here2) == (True, False)
    assert first == second == {"v": 0.1 + 0.2}          # the same float both ways
    assert len(calls) == 1


def test_a_changed_cell_source_or_corner_is_a_new_key(tmp_path):
    run = _project(tmp_path)
    k0 = shared.key(run, root=tmp_path, sources=("onilck/*.py",))
    (tmp_path / "circuits" / "tank.sp").write_text(".subckt tank a b c\n.ends\n")
    k1 = shared.key(run, root=tmp_path, sources=("onilck/*.py",))
    (tmp_path / "onilck" / "a.py").write_text("x = 2\n")
    k2 = shared.key(run, root=tmp_path, sources=("onilck/*.py",))
    k3 = shared.key(Run("typical", run.header, None, run.folder, 1.14, 27.0), root=tmp_path,
                    sources=("onilck/*.py",))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* The cells of bench model\n.subckt tank a b\n.ends tank\n")
    k4 = shared.key(Run("typical", run.header, netlist, run.folder, 1.14, 27.0), root=tmp_path,
                    sources=("onilck/*.py",))
    assert len({k0, k1, k2, k3, k4}) == 5
    # signoff's netlist for another bench differs in its first comment line only: the same key
    netlist.write_text("* The cells of bench loop\n.subckt tank a b\n.ends tank\n")
    k5 = shared.key(Run("typical", run.header, netlist, run.folder, 1.14, 27.0), root=tmp_path,
                    sources=("onilck/*.py",))
    assert k5 == k4
    netlist.write_text("* The cells of bench loop\n.subckt tank a b c\n.ends tank\n")
    k6 = shared.key(Run("typical", run.header, netlist, run.folder, 1.14, 27.0), root=tmp_path,
                    sources=("onilck/*.py",))
    assert k6 != k4


def test_no_sources_fails(tmp_path):
    run = _project(tmp_path)
    with pytest.raises(FileNotFoundError):
        shared.key(run, root=tmp_path, sources=("nothing/*.py",))


def test_a_failed_or_garbled_result_is_computed_again(tmp_path):
    run = _project(tmp_path)

    def fail():
        raise RuntimeError("simulation failed")
    with pytest.raises(RuntimeError):
        shared.once("m", run, fail, root=tmp_path)
    got, here = shared.once("m", run, lambda: {"v": 1}, root=tmp_path)
    assert (got, here) == ({"v": 1}, True)
    (result,) = (tmp_path / "build" / "shared").glob("m-*/result.json")
    result.write_text('{"v": 1')                          # cut short
    got, here = shared.once("m", run, lambda: {"v": 2}, root=tmp_path)
    assert (got, here) == ({"v": 2}, True)


def test_two_benches_at_once_compute_it_once(tmp_path):
    run = _project(tmp_path)
    calls, out = [], []

    def slow():
        calls.append(1)
        time.sleep(0.3)
        return {"v": len(calls)}
    threads = [threading.Thread(target=lambda: out.append(shared.once("m", run, slow, root=tmp_path)))
               for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(calls) == 1
    assert sorted(here for _, here in out) == [False, True]
    assert all(got == {"v": 1} for got, _ in out)


def test_one_ngspice_run_at_a_time_under_signoff(monkeypatch):
    from onilck.ngspice import processes
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert processes(2) == 2 and processes(3) == 3
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    assert processes(2) == 1
