import subprocess
import sys
import types
from importlib import metadata
from pathlib import Path

import pytest

from ondloopsizer import cli, extract, flow, hbt

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "designs"
SCRIPT = Path(sys.executable).parent / "ondloopsizer"


def run_script(*argv):
    assert SCRIPT.is_file(), f"no installed script at {SCRIPT}"
    return subprocess.run([str(SCRIPT), *argv], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture
def calls(monkeypatch):
    """Stubs every target's main, and records each call as (module, argv)."""
    recorded = []

    def stub(name):
        def main(argv):
            recorded.append((name, list(argv)))
            return 0
        return main

    for module in (hbt, flow, extract):
        monkeypatch.setattr(module, "main", stub(module.__name__))

    # The sizer may not exist yet, so a stand-in module takes its place.
    monkeypatch.setitem(sys.modules, "ondloopsizer.sizer", types.SimpleNamespace(main=stub("ondloopsizer.sizer")))
    return recorded


# INSTALLED SCRIPT

def test_script_lists_the_subcommands():
    result = run_script("--help")
    assert result.returncode == 0, result.stderr
    for name in ("sweep", "size", "draw", "extract"):
        assert name in result.stdout


def test_script_names_a_garbled_design():
    result = run_script("size", "--design", "tests/cases/designs/garbled.toml")
    assert result.returncode == 2
    assert "bad design file tests/cases/designs/garbled.toml" in result.stderr
    assert "Traceback" not in result.stderr


def test_script_names_a_missing_design(tmp_path):
    missing = tmp_path / "none.toml"
    result = run_script("draw", "--design", str(missing))
    assert result.returncode == 2
    assert f"bad design file {missing}" in result.stderr
    assert "Traceback" not in result.stderr


def test_script_prints_the_version():
    result = run_script("--version")
    assert result.returncode == 0
    assert result.stdout.split() == ["ondloopsizer", metadata.version("ondloopsizer")]


# DESIGN CHECK

@pytest.mark.parametrize("command", ["size", "draw"])
@pytest.mark.parametrize("name", ["high_centre.toml", "low_centre.toml", "no_inductance.toml"])
def test_bad_design_stops_before_the_module(calls, capsys, command, name):
    assert cli.main([command, "--design", str(CASES / name)]) == 2
    assert calls == []
    assert f"ondloopsizer: bad design file {CASES / name}: " in capsys.readouterr().err


@pytest.mark.parametrize("command", ["size", "draw"])
@pytest.mark.parametrize("name", ["highest_centre.toml", "lowest_centre.toml"])
def test_design_at_a_limit_passes(calls, command, name):
    assert cli.main([command, "--design", str(CASES / name)]) == 0
    assert len(calls) == 1


def test_design_given_with_equals_is_checked(calls):
    assert cli.main(["size", f"--design={CASES / 'high_centre.toml'}"]) == 2
    assert calls == []


def test_help_skips_the_design_check(calls, tmp_path):
    assert cli.main(["draw", "--design", str(tmp_path / "none.toml"), "--help"]) == 0
    assert calls == [("ondloopsizer.flow", ["coil", "--design", str(tmp_path / "none.toml"), "--help"])]


# DISPATCH

def test_dispatch_passes_the_arguments_unchanged(calls):
    design = str(CASES / "highest_centre.toml")
    assert cli.main(["sweep", "--out", "build/x"]) == 0
    assert cli.main(["size", "--design", design, "--sweep", "s.json", "--out", "o.json",
                     "--schematic", "v.spice", "--work", "w"]) == 0
    assert cli.main(["draw", "--design", design, "--sizing", "s.json", "--gds", "c.gds", "--schematic", "c.spice"]) == 0
    assert cli.main(["extract", "--gds", "c.gds", "--schematic", "c.spice", "--top", "tank_coil",
                     "--ports", "la lb sub", "--out", "e.spice", "--work", "w"]) == 0
    assert calls == [
        ("ondloopsizer.hbt", ["--out", "build/x"]),
        ("ondloopsizer.sizer", ["--design", design, "--sweep", "s.json", "--out", "o.json",
                                "--schematic", "v.spice", "--work", "w"]),
        ("ondloopsizer.flow", ["coil", "--design", design, "--sizing", "s.json", "--gds", "c.gds",
                               "--schematic", "c.spice"]),
        ("ondloopsizer.extract", ["--gds", "c.gds", "--schematic", "c.spice", "--top", "tank_coil",
                                  "--ports", "la lb sub", "--out", "e.spice", "--work", "w"]),
    ]


def test_default_design_is_checked(calls, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["size"]) == 0
    assert calls == [("ondloopsizer.sizer", [])]


@pytest.mark.parametrize("code", [1, 2])
def test_module_code_is_the_exit_code(monkeypatch, code):
    monkeypatch.setattr(hbt, "main", lambda argv: code)
    assert cli.main(["sweep"]) == code


# USAGE ERRORS

@pytest.mark.parametrize("argv", [[], ["bogus"], ["swe"], ["--bogus", "sweep"]])
def test_usage_error_exits_2(calls, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    assert calls == []
