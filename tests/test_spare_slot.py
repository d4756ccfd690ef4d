"""ngspice.deck_pool's gate: a bench's further decks under signoff wait for an idle core."""

import threading
import time

import pytest

from onilck import ngspice


def test_runnable_others_reads_the_fourth_field_less_its_reader():
    assert ngspice.runnable_others("7.11 6.85 5.31 3/812 27300") == 2
    assert ngspice.runnable_others("0.00 0.01 0.05 1/90 4") == 0
    assert ngspice.runnable_others("1.0 1.0 1.0 9/400 1\n") == 8


@pytest.mark.parametrize("text", ["", "7.11 6.85 5.31", "7.11 6.85 5.31 812 1", "1 1 1 x/4 1", "1 1 1 0/4 1"])
def test_runnable_others_fails_on_a_garbled_line(text):
    with pytest.raises(ValueError):
        ngspice.runnable_others(text)


def test_core_idle_against_the_cores(tmp_path):
    f = tmp_path / "loadavg"
    f.write_text("1.0 1.0 1.0 8/500 1")          # 7 others
    assert ngspice.core_idle(8, f)
    assert not ngspice.core_idle(7, f)
    f.write_text("1.0 1.0 1.0 2/500 1")          # 1 other
    assert ngspice.core_idle(2, f) and not ngspice.core_idle(1, f)


def test_core_idle_is_false_when_unreadable(tmp_path):
    assert not ngspice.core_idle(8, tmp_path / "missing")
    (tmp_path / "bad").write_text("garbled")
    assert not ngspice.core_idle(8, tmp_path / "bad")


def test_deck_pool_width(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ngspice.deck_pool(2) == 2
    monkeypatch.setenv("SIGNOFF_HEADER", "x")
    assert ngspice.deck_pool(2) == ngspice.SPARE_MOST


def _second_waits(monkeypatch, idle_answers, under_signoff=True):
    """Hold one slot, then try a second with idle() answering from idle_answers; the time it took."""
    if under_signoff:
        monkeypatch.setenv("SIGNOFF_HEADER", "x")
    else:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(ngspice, "SPARE_POLL_S", 0.02)
    answers = iter(idle_answers)
    first = ngspice.spare_slot(idle=lambda: False)
    with first:
        t = time.monotonic()
        with ngspice.spare_slot(idle=lambda: next(answers, True)):
            return time.monotonic() - t


def test_the_first_deck_starts_on_a_busy_machine(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "x")
    t = time.monotonic()
    with ngspice.spare_slot(idle=lambda: False):
        assert ngspice._RUNNING[0] == 1
    assert time.monotonic() - t < 0.5 and ngspice._RUNNING[0] == 0


def test_a_further_deck_waits_until_a_core_is_idle(monkeypatch):
    waited = _second_waits(monkeypatch, [False] * 10)
    assert waited >= 10 * 0.02 * 0.8
    assert ngspice._RUNNING[0] == 0


def test_a_further_deck_starts_at_once_on_an_idle_machine(monkeypatch):
    assert _second_waits(monkeypatch, [True]) < 0.1


def test_outside_signoff_the_pool_alone_bounds_them(monkeypatch):
    assert _second_waits(monkeypatch, [False] * 50, under_signoff=False) < 0.1


def test_a_waiting_deck_starts_when_the_first_ends(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "x")
    monkeypatch.setattr(ngspice, "SPARE_POLL_S", 0.02)
    started = []
    first = ngspice.spare_slot(idle=lambda: False)
    first.__enter__()

    def second():
        with ngspice.spare_slot(idle=lambda: False):
            started.append(time.monotonic())

    thread = threading.Thread(target=second)
    thread.start()
    time.sleep(0.1)
    assert not started
    first.__exit__()
    thread.join(2)
    assert started and ngspice._RUNNING[0] == 0
