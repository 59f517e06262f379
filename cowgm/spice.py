"""Running ngspice decks, one thread each, in run folders of their own."""

import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from cowgm import CowgmError
from cowgm.kit import kit_path

OPTIONS = ".option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9"

CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""

# Lines of ngspice's output that void a run
TROUBLE = re.compile(
    r"\berror|fatal|abort|singular matrix|timestep too small|could not find|no such vector|"
    r"unknown (?:parameter|model|subckt|device)|undefined|not found|can't find|cannot|failed|"
    r"not a valid|ignored|"
    r"warning: .*(?:no dc path|floating)",
    re.IGNORECASE)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.\[\]@()]*)\s*=\s*(\S+)\s*$")

ENDING_SIGNALS = (signal.SIGTERM, signal.SIGINT)


class Interrupted(BaseException):
    """A run stopped by SIGTERM or SIGINT, raised in place of the signal.

    It derives from BaseException, as KeyboardInterrupt does, so that no handler of
    ordinary errors takes it for one.
    """

    def __init__(self, signum):
        self.signum = signum
        super().__init__(f"stopped by {signal.Signals(signum).name}")


# Running ngspice child
# A signal that comes while Popen is starting ngspice is held until the child is known,
# because ending the process then would leave the new ngspice running on its own.
_child = None
_starting = False
_held = []


def spiceinit(kit):
    path = kit_path(kit) / "libs.tech" / "combined" / "spinit"
    if not path.is_file():
        raise CowgmError(f"ngspice start-up file {path} is missing")
    return path


def run(deck, folder, kit, name="deck"):
    """Runs a deck in folder and returns what ngspice printed, after checking it for trouble."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise CowgmError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit(kit).read_text())
    (folder / f"{name}.sp").write_text(deck)

    # HOME is the run folder so that no user start-up file takes part
    environment = {**os.environ, "HOME": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    stdout, stderr, returncode = _ngspice(["ngspice", "-b", f"{name}.sp"], folder, environment)
    output = stdout + stderr
    (folder / f"{name}.out").write_text(output)
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if returncode != 0 or trouble:
        shown = "\n".join(trouble[:10] or output.splitlines()[-10:])
        raise CowgmError(f"ngspice failed on {folder / name}.sp (exit {returncode}):\n{shown}")
    return output


def _ngspice(command, folder, environment):
    global _child, _starting
    _starting = True
    try:
        _child = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True, env=environment)
    finally:
        _starting = False
        if _held:
            _end(_held[0], None)

    process = _child
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        _child = None
    return stdout, stderr, process.returncode


@contextlib.contextmanager
def signals_raise():
    """Turns the first SIGTERM or SIGINT in the block into Interrupted, and restores the handlers after it.

    Later signals are ignored until the block ends, so that they cannot cut short the
    ending of the workers. Outside the main thread the block changes nothing, because
    only the main thread can set handlers.
    """
    owner = os.getpid()
    raised = []

    def interrupt(signum, frame):
        # A worker forked before it set its own handlers gets this one, and then has
        # no ngspice run to end.
        if os.getpid() != owner:
            os._exit(128 + signum)
        if not raised:
            raised.append(signum)
            raise Interrupted(signum)

    previous = {}
    if threading.current_thread() is threading.main_thread():
        for number in ENDING_SIGNALS:
            previous[number] = signal.signal(number, interrupt)
    try:
        yield
    finally:
        # getsignal gives None for a handler that was not set from Python
        for number, handler in previous.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)


def end_on_signals():
    """Makes SIGTERM and SIGINT end this process's ngspice run and then the process.

    This is for worker processes only, because the process exits at once, without
    unwinding or flushing.
    """
    for number in ENDING_SIGNALS:
        signal.signal(number, _end)


def _end(signum, frame):
    if _starting:
        _held.append(signum)
        return
    # Kill and reap through the pid, not the Popen object, because the signal may have
    # come while Popen held its own lock to wait for the child.
    child = _child
    if child is not None and child.returncode is None:
        try:
            os.kill(child.pid, signal.SIGKILL)
            os.waitpid(child.pid, 0)
        except (ProcessLookupError, ChildProcessError):
            pass
    os._exit(128 + signum)


def printed(output, names, where):
    """Values printed as 'name = number', one of each name."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CowgmError(f"{where}: {match.group(1)} is printed twice")
            found[match.group(1)] = _number(match.group(2), f"{where}: {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CowgmError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CowgmError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise CowgmError(f"{where}: {text} is not a finite number")
    return value


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists keyed by name.

    The first column is the scale and is returned under 'scale'.
    """
    path = Path(path)
    if not path.is_file():
        raise CowgmError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CowgmError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(columns):
        raise CowgmError(f"{path} has columns {header[1:]}, expected {list(columns)}")
    data = {name: [] for name in ["scale", *columns]}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns) + 1:
            raise CowgmError(f"{path} line {number}: expected {len(columns) + 1} numbers, found {line!r}")
        for name, word in zip(data, words):
            data[name].append(_number(word, f"{path} line {number}"))
    if not data["scale"]:
        raise CowgmError(f"{path} holds no data")
    return data


FIGURES_LINE = re.compile(r"^\*\s*figures:(.*)$", re.MULTILINE)
FIGURE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def deck_figures(deck, where):
    """The names on a deck's '* figures:' line, or none for a deck without one."""
    lines = FIGURES_LINE.findall(deck)
    if len(lines) > 1:
        raise CowgmError(f"{where} has {len(lines)} '* figures:' lines, not one")
    if not lines:
        return []
    names = lines[0].split()
    if not names or any(not FIGURE_NAME.match(name) for name in names) or len(set(names)) != len(names):
        raise CowgmError(f"{where}: '* figures:{lines[0]}' must list distinct lower-case names")
    return names
