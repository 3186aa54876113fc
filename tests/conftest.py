import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECKS = Path(__file__).parent / "cases" / "waveform"
WRITE = re.compile(r"^\s*write\s+(\S+\.raw)\s", re.M | re.I)
# ngspice -b exits with 0 when a write names no vector it has, and then writes nothing
FAILURE = re.compile(r"^\s*Error\b|^Warning from checkvalid", re.M)


@pytest.fixture(scope="session")
def waveforms(tmp_path_factory):
    """The raw files of the decks under tests/cases/waveform, laid out as the decks are."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the waveform cases are simulated from their decks")
    root = tmp_path_factory.mktemp("waveform")
    runs = tmp_path_factory.mktemp("decks")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    decks = sorted(DECKS.rglob("*.sp"))
    if not decks:
        pytest.fail(f"no deck under {DECKS}")
    for deck in decks:
        relative = deck.relative_to(DECKS)
        raws = WRITE.findall(deck.read_text())
        if not raws:
            pytest.fail(f"{relative} writes no raw file")

        # run in its own folder
        folder = runs / relative.with_suffix("")
        folder.mkdir(parents=True)
        shutil.copy(deck, folder)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=60)
        except subprocess.TimeoutExpired:
            pytest.fail(f"ngspice ran past 60 s on {relative}")
        log = folder / f"{deck.stem}.out"
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
            pytest.fail(f"ngspice failed on {relative}, see {log}")

        # gather the raws
        target = root / relative.parent
        target.mkdir(parents=True, exist_ok=True)
        for name in raws:
            raw = folder / name
            if not raw.is_file() or raw.stat().st_size == 0:
                pytest.fail(f"ngspice did not write {name} from {relative}, see {log}")
            shutil.move(raw, target / name)
    return root
