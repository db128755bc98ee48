# ==============================================================================
# test_session.py        ngspice driven run by run through a pipe
# ==============================================================================
import shutil
import threading
import time
from pathlib import Path

import pytest

from agoring.ngspice import (SPICEINIT, Corner, Session, SimulationError, run_timed,
                             write_spiceinit)
from agoring.waveform import rising_edges, window_frequency

DECK = (Path(__file__).parent / "cases" / "pulse_rc.sp").read_text()


def corner(directory):
    return Corner(name="tt", process="tt", vdd=1.8, temp=27.0, vref=1.2, seed=0,
                  directory=directory, header=directory / "header.spice",
                  netlist=directory / "cells.spice")


def test_runs_advance_and_edges_are_known(tmp_path):
    with Session(corner(tmp_path), "pulse", DECK, timeout_s=60) as session:
        session.send(["save v(out)"])
        first, times, values = session.transient(100, ["v(out)"], 0.05)
        second, _, _ = session.transient(60, ["v(out)"], 0.05)
        # a stop time finer than the deck prints
        third, odd, _ = session.transient(37.4886437, ["v(out)"], 0.05)
    assert first < second < third
    assert odd[-1] == pytest.approx(37.489e-9, abs=1e-15)
    assert times[-1] == pytest.approx(100e-9)

    # edges 2 ns in, every 10 ns, at half of 1.8 V
    edges = rising_edges(times, values["v(out)"], 1.8)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(2.05e-9, abs=5e-12)
    assert window_frequency(edges, 0.0, 100e-9) == pytest.approx(100e6, rel=1e-4)
    assert not list(tmp_path.glob("pulse_run*.txt"))


def test_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such vector"):
        with Session(corner(tmp_path), "pulse", DECK, timeout_s=60) as session:
            session.transient(20, ["v(absent)"], 0.05)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        with Session(corner(tmp_path), "broken", DECK.replace("rout   in  out 100",
                                                              "xmissing in out nothing"),
                     timeout_s=60) as session:
            session.transient(20, ["v(out)"], 0.05)


def test_session_stopped_from_another_thread_fails_at_once(tmp_path):
    # about three minutes of simulation if the stop were lost
    with pytest.raises(SimulationError, match="ngspice has stopped"):
        with Session(corner(tmp_path), "pulse", DECK, timeout_s=60) as session:
            session.send(["save v(out)"])
            stopper = threading.Timer(0.5, session.stop)
            stopper.start()
            began = time.monotonic()
            try:
                session.transient(2e6, ["v(out)"], 0.05)
            finally:
                stopper.join()
    assert time.monotonic() - began < 20
    assert session.process.poll() is not None
    assert session.log.closed


def test_spiceinit_is_replaced_whole(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=8\n")
    write_spiceinit(tmp_path)
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_ngspice_is_installed():
    assert shutil.which("ngspice")


# Batch runs timed alone
def batch_deck(stop):
    return DECK.replace(".end", "").rstrip() + "\n" + "\n".join([
        ".control", f"tran 1p {stop}", "meas tran last find v(out) at=" + stop,
        'echo "result last $&last"', ".endc", ".end", ""])


def test_batch_run_reports_its_own_time(tmp_path):
    timed = run_timed(corner(tmp_path), "short", batch_deck("20n"))
    assert "last" in timed.results
    assert 0 < timed.cpu_s <= timed.wall_s + 0.5


def test_batch_run_past_its_time_fails(tmp_path):
    with pytest.raises(SimulationError, match="ran past"):
        run_timed(corner(tmp_path), "long", batch_deck("1m"), timeout_s=1)
