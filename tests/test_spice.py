import multiprocessing
import os
import signal
import time
from pathlib import Path

import pytest

from cowgm import CowgmError, spice

KIT = "sky130A"

DIVIDER = """divider
v1 in 0 1
r1 in x 1k
r2 x 0 1k
.control
op
print v(x)
shell echo home=$HOME
.endc
.end
"""


# Tables

def write_table(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_table_reads_columns(tmp_path):
    path = write_table(tmp_path, " v-sweep  i(vm)  v(x) \n 0.0  1e-12  0.5 \n 0.1  2e-12  0.6 \n")
    assert spice.table(path, ["i(vm)", "v(x)"]) == {
        "scale": [0.0, 0.1], "i(vm)": [1e-12, 2e-12], "v(x)": [0.5, 0.6]}


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(CowgmError, match="wrote no"):
        spice.table(tmp_path / "sweep.txt", ["i(vm)"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_table_refuses_empty_file(tmp_path, text):
    with pytest.raises(CowgmError, match="is empty"):
        spice.table(write_table(tmp_path, text), ["i(vm)"])


def test_table_refuses_header_only(tmp_path):
    with pytest.raises(CowgmError, match="holds no data"):
        spice.table(write_table(tmp_path, " v-sweep  i(vm) \n"), ["i(vm)"])


@pytest.mark.parametrize("header", [" v-sweep  i(vn) ", " v-sweep ", " v-sweep  i(vm)  v(x) "])
def test_table_refuses_wrong_columns(tmp_path, header):
    path = write_table(tmp_path, f"{header}\n 0.0  1e-12 \n")
    with pytest.raises(CowgmError, match="has columns"):
        spice.table(path, ["i(vm)"])


def test_table_refuses_short_row(tmp_path):
    path = write_table(tmp_path, " v-sweep  i(vm)  v(x) \n 0.0  1e-12  0.5 \n 0.1  2e-12 \n")
    with pytest.raises(CowgmError, match="line 3: expected 3 numbers"):
        spice.table(path, ["i(vm)", "v(x)"])


@pytest.mark.parametrize("word, problem", [("1.0e-1x", "cannot read"), ("nan", "not a finite"),
                                           ("inf", "not a finite"), ("-inf", "not a finite")])
def test_table_refuses_bad_number(tmp_path, word, problem):
    path = write_table(tmp_path, f" v-sweep  i(vm) \n 0.0  1e-12 \n 0.1  {word} \n")
    with pytest.raises(CowgmError, match=f"line 3.*{problem}"):
        spice.table(path, ["i(vm)"])


# Printed values

def test_printed_reads_values():
    output = "No. of Data Rows : 1\nc20 = 8.120450e-13\nother = 1\nc10 = 2.060450e-13\n"
    assert spice.printed(output, ("c20", "c10"), "mim") == {"c20": 8.12045e-13, "c10": 2.06045e-13}


def test_printed_refuses_missing_name():
    with pytest.raises(CowgmError, match="printed no c10"):
        spice.printed("c20 = 8.120450e-13\n", ("c20", "c10"), "mim")


@pytest.mark.parametrize("word", ["8.12.0e-13", "nan", "inf"])
def test_printed_refuses_garbled_number(word):
    with pytest.raises(CowgmError, match="c20"):
        spice.printed(f"c20 = {word}\nc10 = 2.060450e-13\n", ("c20", "c10"), "mim")


def test_printed_refuses_name_printed_twice():
    output = "c20 = 8.120450e-13\nc10 = 2.060450e-13\nc20 = 8.120450e-13\n"
    with pytest.raises(CowgmError, match="c20 is printed twice"):
        spice.printed(output, ("c20", "c10"), "mim")


# Runs

def test_run_good_deck(tmp_path):
    folder = tmp_path / "run"
    output = spice.run(DIVIDER, folder, KIT, name="divider")
    assert spice.printed(output, ("v(x)",), "divider") == {"v(x)": pytest.approx(0.5)}
    assert f"home={folder.resolve()}" in output.splitlines()
    assert (folder / ".spiceinit").read_text() == spice.spiceinit(KIT).read_text()

    # the kit's start-up file selects a compatibility mode, so ngspice's note about none is gone
    assert "No compatibility mode selected" not in output
    assert (folder / "divider.out").read_text() == output


@pytest.mark.parametrize("case, lines", [
    ("unknown subcircuit", "x1 in 0 nosuch"),
    ("unknown dot command", ".foo bar"),
    ("unparsed resistor", "r3 in x"),
    ("unclosed parenthesis", ".control\nprint v(x\n.endc"),
])
def test_run_refuses_bad_deck(tmp_path, case, lines):
    # Drop the echo of HOME, so that the folder's name, which pytest takes from the test, cannot fail the run.
    deck = DIVIDER.replace("shell echo home=$HOME\n", "").replace(".control", f"{lines}\n.control", 1)
    with pytest.raises(CowgmError, match="ngspice failed"):
        spice.run(deck, tmp_path / "run", KIT, name="bad")


def test_run_refuses_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CowgmError, match="ngspice is not on PATH"):
        spice.run(DIVIDER, tmp_path / "run", KIT)


@pytest.mark.parametrize("line, trouble", [
    ("Error: no such vector fc_hz", True),
    ("error on line 12", True),
    ("fc_error_pct = 2.9e-01", False),
    ("Note: Dynamic gmin stepping completed", False),
])
def test_trouble_takes_error_only_as_a_word(line, trouble):
    assert bool(spice.TROUBLE.search(line)) == trouble


# Signals

STOP_GUARD_S = 60


def fake_ngspice(folder):
    """An ngspice that writes its pid to ngspice.pid in its run folder and then never ends."""
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho $$ > ngspice.pid\nexec sleep infinity\n")
    fake.chmod(0o755)
    return folder


def run_in_worker(folder):
    spice.end_on_signals()
    spice.run(DIVIDER, folder, KIT)


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT], ids=["sigterm", "sigint"])
def test_worker_ends_its_ngspice_on_signal(tmp_path, monkeypatch, signum):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    worker = multiprocessing.get_context("fork").Process(target=run_in_worker, args=(folder,))
    worker.start()
    try:
        deadline = time.monotonic() + STOP_GUARD_S
        while not (folder / "ngspice.pid").is_file() or not (folder / "ngspice.pid").read_text().strip():
            if time.monotonic() > deadline:
                pytest.fail(f"the fake ngspice did not start within {STOP_GUARD_S} s")
            time.sleep(0.02)
        child = int((folder / "ngspice.pid").read_text())

        os.kill(worker.pid, signum)
        worker.join(STOP_GUARD_S)
        assert worker.exitcode == 128 + signum
        # reaped by the worker, so not even a zombie is left
        assert not Path(f"/proc/{child}").exists()
    finally:
        if worker.exitcode is None:
            worker.kill()
            worker.join()


def test_signals_raise_once_and_restore_handlers():
    before = {number: signal.getsignal(number) for number in spice.ENDING_SIGNALS}
    with pytest.raises(spice.Interrupted) as raised:
        with spice.signals_raise():
            try:
                os.kill(os.getpid(), signal.SIGTERM)
            finally:
                # a second signal while the first is handled is ignored
                os.kill(os.getpid(), signal.SIGINT)
    assert raised.value.signum == signal.SIGTERM
    assert str(raised.value) == "stopped by SIGTERM"
    assert {number: signal.getsignal(number) for number in spice.ENDING_SIGNALS} == before
