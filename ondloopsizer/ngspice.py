import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
FAILED = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|no such vector", re.M)


class SimulationError(RuntimeError):
    pass


def processors():
    """The processors that this process may run on, which a taskset narrows and os.cpu_count does not see."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["PDK_ROOT"] = str(kit.root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck_text, folder, name="deck", timeout=600):
    """Run one deck in batch mode in its own folder, on one thread, and return its log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed on {deck}, see {folder / (name + '.out')}")
    return log


def finished(deck_text, folder, name="deck"):
    """The log of an earlier run of the same deck in the folder, or None where there is none or it failed."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.out"
    if not deck.is_file() or not log.is_file() or deck.read_text() != deck_text:
        return None
    text = log.read_text()
    if FAILED.search(text):
        return None
    return text


def figures(log):
    """The 'name = value' lines that a deck prints, as floats. A name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_table(path, columns):
    """Read a wrdata file of complex or real vectors into {name: list}; ngspice writes a scale column before each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path} is empty")
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path} holds a line that is not numbers") from None
    width = len(values[0])
    if any(len(row) != width for row in values) or width % len(columns):
        raise SimulationError(f"{path} does not hold {len(columns)} vectors")
    step = width // len(columns)
    return {name: [row[k * step:(k + 1) * step] for row in values] for k, name in enumerate(columns)}
