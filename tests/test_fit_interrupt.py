"""A fit stopped by SIGTERM or SIGINT, and the progress it reports."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from conftest import REPO
from cowgm import CowgmError, fit, spice
from cowgm.corner import Corner

KIT = "sky130A"
CORNER = Corner("tt", 27, 1.8)
TT = ["--process", "tt", "--temp", "27", "--vdd", "1.8"]
CARD_NAME = f"{CORNER.name}.json"
DECKS = len(fit.jobs_for(CORNER))

# Guards against a hang, each a failure when it runs out
START_GUARD_S = 120
EXIT_GUARD_S = 60
FAKE_GUARD_S = 120


def process_table():
    """Every process as (pid, name, state, parent, session), from /proc/PID/stat."""
    table = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except (FileNotFoundError, ProcessLookupError):
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        state, parent, _, session = text[text.rindex(")") + 2:].split()[:4]
        table.append((int(entry.name), name, state, int(parent), int(session)))
    return table


def session_processes(session):
    """Processes of a session that are still there, as (pid, name, state), zombies of other parents aside."""
    return [(pid, name, state) for pid, name, state, parent, member in process_table()
            if member == session and not (state == "Z" and parent != os.getpid())]


def children():
    """Processes whose parent is this one, zombies included."""
    return [(pid, name, state) for pid, name, state, parent, _ in process_table() if parent == os.getpid()]


def finished_decks(runs):
    return list((runs / CORNER.name).glob("*/fit.out"))


def start_fit(tmp_path, out):
    runs = tmp_path / "runs"
    command = [sys.executable, "-m", "cowgm", "fit", *TT, "--out", str(out), "--runs", str(runs), "--jobs", "2"]
    with open(tmp_path / "stdout", "w") as stdout, open(tmp_path / "stderr", "w") as stderr:
        process = subprocess.Popen(command, cwd=REPO, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr,
                                   start_new_session=True)
    return process, runs


def end_session(process):
    """Kills what is left of a fit's session, which is nothing unless a check failed."""
    if session_processes(process.pid):
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def stop_mid_way(tmp_path, out, signum, group):
    """Starts a fit, signals it once a deck has finished and ngspice runs, and waits for it to exit."""
    process, runs = start_fit(tmp_path, out)
    try:
        deadline = time.monotonic() + START_GUARD_S
        while not (finished_decks(runs) and any(name == "ngspice" for _, name, _ in session_processes(process.pid))):
            if process.poll() is not None:
                pytest.fail(f"the fit exited ({process.returncode}) before it was signalled:\n"
                            f"{(tmp_path / 'stderr').read_text()}")
            if time.monotonic() > deadline:
                pytest.fail(f"no deck finished with ngspice running within {START_GUARD_S} s")
            time.sleep(0.02)

        if group:
            os.killpg(process.pid, signum)
        else:
            os.kill(process.pid, signum)
        try:
            process.wait(timeout=EXIT_GUARD_S)
        except subprocess.TimeoutExpired:
            pytest.fail(f"the fit did not exit within {EXIT_GUARD_S} s of {signal.Signals(signum).name}")
        left = session_processes(process.pid)
        assert not left, f"the fit left {left} running"
    finally:
        end_session(process)
    return process.returncode, runs


def check_note(runs, signum):
    lines = (runs / CORNER.name / fit.NOTE).read_text().splitlines()
    assert lines[0].startswith(f"cowgm fit was stopped by {signal.Signals(signum).name} after ")
    assert f" of {DECKS} decks of {CORNER.name}, so no card was written." in lines[0]
    folders = {job.folder_name for job in fit.jobs_for(CORNER)}
    assert lines[2:] and set(lines[2:]) <= folders


# Killed fits

@pytest.mark.parametrize("signum, group", [(signal.SIGTERM, False), (signal.SIGINT, False), (signal.SIGINT, True)],
                         ids=["sigterm", "sigint", "sigint-to-group"])
def test_killed_fit_ends_its_processes_and_writes_no_card(tmp_path, signum, group):
    out = tmp_path / "models"
    returncode, runs = stop_mid_way(tmp_path, out, signum, group)

    # the fit exits on its own, with one line, rather than by the signal's default action
    assert returncode == 128 + signum
    said = (tmp_path / "stderr").read_text()
    assert "Traceback" not in said and said.splitlines()[-1] == f"cowgm fit: stopped by {signal.Signals(signum).name}"
    assert not out.exists() or list(out.iterdir()) == []
    check_note(runs, signum)


def test_killed_fit_keeps_earlier_card(tmp_path):
    out = tmp_path / "models"
    out.mkdir()
    earlier = b"earlier card \x00\xff\n"
    (out / CARD_NAME).write_bytes(earlier)

    returncode, runs = stop_mid_way(tmp_path, out, signal.SIGTERM, False)
    assert returncode == 128 + signal.SIGTERM
    assert [path.name for path in out.iterdir()] == [CARD_NAME]
    assert (out / CARD_NAME).read_bytes() == earlier
    check_note(runs, signal.SIGTERM)


# Fits with a fake deck runner

@pytest.fixture
def guard():
    """Fails a test whose fit runs past FAKE_GUARD_S instead of letting it stall."""
    def expired(signum, frame):
        pytest.fail(f"the fit ran for over {FAKE_GUARD_S} s")

    previous = signal.signal(signal.SIGALRM, expired)
    signal.alarm(FAKE_GUARD_S)
    yield
    signal.alarm(0)
    signal.signal(signal.SIGALRM, previous)


def fake_result(job):
    if job.kind == "sweep":
        shape = (len(fit.WIDTHS), len(fit.BODY_BIASES), len(fit.LOG_DENSITIES))
        return {name: np.full(shape, None, dtype=object) for name in fit.TABLES}, [], 0.0
    return {"fake": job.kind}


@pytest.fixture
def fake_decks(monkeypatch):
    """Makes each deck give a fake result at once, or fail when its folder name is in the returned set."""
    failing = set()

    def run(job, kit, runs):
        if job.folder_name in failing:
            raise CowgmError(f"planted failure of {job.description}")
        return fake_result(job)

    # The workers are forked, so they take the patched runner too.
    monkeypatch.setattr(fit, "_run", run)
    return failing


def test_progress_counts_every_deck(tmp_path, guard, fake_decks, capfd):
    calls = []
    paths = fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=3,
                    progress=lambda *call: calls.append(call))

    assert paths == [tmp_path / "models" / CARD_NAME]
    assert [done for done, _, _ in calls] == list(range(1, DECKS + 1))
    assert {total for _, total, _ in calls} == {DECKS}
    assert sorted(what for _, _, what in calls) == sorted(job.description for job in fit.jobs_for(CORNER))
    assert "nfet L 4 um at tt_27C_1v80_res-typ_cap-typ" in [what for _, _, what in calls]
    assert capfd.readouterr() == ("", "")
    assert children() == []


def test_fit_without_progress_prints_nothing(tmp_path, guard, fake_decks, capfd):
    fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=2)
    assert capfd.readouterr() == ("", "")


def test_failed_decks_are_reported_after_every_deck(tmp_path, guard, fake_decks):
    fake_decks.update({"mim", "nfet_noise"})
    calls = []
    with pytest.raises(CowgmError) as raised:
        fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=3,
                progress=lambda *call: calls.append(call))

    # in the order of the jobs, as before
    assert str(raised.value) == (f"planted failure of nfet noise at {CORNER.name}\n"
                                 f"planted failure of MIM units at {CORNER.name}")
    assert [done for done, _, _ in calls] == list(range(1, DECKS + 1))
    assert not (tmp_path / "models").exists()
    assert children() == []


def test_worker_that_dies_fails_the_fit(tmp_path, guard, monkeypatch):
    def run(job, kit, runs):
        if job.kind == "mim":
            os._exit(3)
        return fake_result(job)

    monkeypatch.setattr(fit, "_run", run)
    with pytest.raises(CowgmError, match=f"the worker that ran MIM units at {CORNER.name} ended without an "
                                         r"answer \(exit 3\)"):
        fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=2)
    assert not (tmp_path / "models").exists()
    assert children() == []


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT], ids=["sigterm", "sigint"])
def test_signal_raises_interrupted_and_restores_handlers(tmp_path, guard, fake_decks, signum):
    before = {number: signal.getsignal(number) for number in spice.ENDING_SIGNALS}

    def progress(done, total, what):
        if done == 3:
            os.kill(os.getpid(), signum)

    with pytest.raises(spice.Interrupted) as raised:
        fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=2, progress=progress)

    assert raised.value.signum == signum
    assert {number: signal.getsignal(number) for number in spice.ENDING_SIGNALS} == before
    assert children() == []
    assert not (tmp_path / "models").exists()
    lines = (tmp_path / "runs" / CORNER.name / fit.NOTE).read_text().splitlines()
    assert lines[0] == (f"cowgm fit was stopped by {signal.Signals(signum).name} after 3 of {DECKS} decks "
                        f"of {CORNER.name}, so no card was written.")
    assert len(lines[2:]) == DECKS - 3


def test_next_fit_removes_the_note(tmp_path, guard, fake_decks):
    note = tmp_path / "runs" / CORNER.name / fit.NOTE
    note.parent.mkdir(parents=True)
    note.write_text("cowgm fit was stopped by SIGTERM\n")
    fit.fit([CORNER], KIT, tmp_path / "models", tmp_path / "runs", jobs=2)
    assert not note.exists()
