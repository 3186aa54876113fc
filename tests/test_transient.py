import re
from pathlib import Path

import pytest

from ondloopsizer import corners, studies, transient
from ondloopsizer.transient import SettingError

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
SETTING = BENCHES / "transient.spice"
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+[\"']?benches/transient\.spice[\"']?$", re.I)
GOOD = ".option method=gear reltol=1e-3\n.tran 0.05p 6n 5.3n 0.05p\n"


# THE INCLUDED SETTING

def test_the_bench_setting_reads():
    setting = transient.read(SETTING)
    assert setting.method == "trap"
    assert (setting.reltol, setting.step, setting.stop, setting.start) == \
        pytest.approx((1e-4, 0.1e-12, 11e-9, 10.3e-9), rel=1e-12)
    assert setting.window == pytest.approx(0.7e-9)


def test_the_setting_lines_parse_back_to_the_same_setting():
    setting = transient.read(SETTING)
    again = transient.parse("\n".join(setting.lines()))
    assert again == setting and again.lines() == setting.lines()
    assert setting.tran_line() == ".tran 0.1p 11n 10.3n 0.1p"


def test_comments_and_blank_lines_are_passed_over():
    assert transient.parse("* bench setting\n\n" + GOOD.replace("\n.tran", " ; the tolerance\n.tran")) == \
        transient.parse(GOOD)


def test_a_missing_setting_is_refused(tmp_path):
    with pytest.raises(SettingError, match="does not exist"):
        transient.read(tmp_path / "transient.spice")


def test_a_setting_of_bytes_is_refused(tmp_path):
    path = tmp_path / "transient.spice"
    path.write_bytes(b"\xff\xfe\x00.tran \x81")
    with pytest.raises(SettingError, match="cannot be read"):
        transient.read(path)


@pytest.mark.parametrize("text, message", [
    (GOOD + ".temp 27\n", "line 3 is neither .option nor .tran: .temp 27"),
    (GOOD.replace("method=gear ", ""), "sets no method"),
    (GOOD.replace(" reltol=1e-3", ""), "sets no reltol"),
    (GOOD.replace("reltol=1e-3", "reltol=1e-3 abstol=1e-12"), "sets abstol, which the studies would not carry"),
    (GOOD.replace("reltol=1e-3", "reltol=1e-3 method=trap"), "sets method twice"),
    (".option reltol=1e-3\n.option reltol=1e-4 method=gear\n.tran 0.05p 6n 5.3n 0.05p\n", "sets reltol twice"),
    (GOOD + ".tran 0.05p 8n 7.3n 0.05p\n", "holds 2 .tran lines"),
    (".option method=gear reltol=1e-3\n", "holds 0 .tran lines"),
    (GOOD.replace("5.3n 0.05p", "5.3n 0.1p"), "the print step 5e-14 s and the largest step 1e-13 s differ"),
    (GOOD.replace("gear", "euler"), "the method 'euler' is not one of gear, trap"),
    (GOOD.replace("1e-3", "0"), "reltol 0 lies outside 0 to 1"),
    (GOOD.replace("1e-3", "1"), "reltol 1 lies outside 0 to 1"),
    (GOOD.replace("5.3n", "6n"), "do not make a transient"),
    (GOOD.replace("5.3n", "7n"), "do not make a transient"),
    (GOOD.replace("reltol=1e-3", "reltol=tight"), "'tight' is not a SPICE number"),
    (GOOD.replace("reltol=1e-3", "reltol"), "'reltol' is not key=value"),
])
def test_a_garbled_setting_is_refused(text, message):
    with pytest.raises(SettingError, match=re.escape(message)):
        transient.parse(text)


# EVERY DECK RUNS THE SETTING

def setting_problems(path):
    """Every way in which a deck runs a transient other than the included setting."""
    problems, includes, runs, inside = [], 0, 0, False
    for line in path.read_text().splitlines()[1:]:
        stripped = line.split(";")[0].strip()
        words = stripped.lower().split()
        if not words or stripped.startswith("*"):
            continue
        if words[0] == ".control":
            inside = True
        elif words[0] == ".endc":
            inside = False
        elif words[0] == ".tran" or (inside and words[0] == "tran"):
            problems.append(f"runs its own transient: {stripped}")
        elif words[0] in (".option", ".options", ".opt") or (inside and words[0] == "option"):
            if re.search(r"\b(method|reltol)\s*=", stripped, re.I):
                problems.append(f"sets its own method or tolerance: {stripped}")
        elif INCLUDE.match(stripped):
            includes += 1
        elif inside and words[0] == "run":
            runs += 1
    if includes != 1:
        problems.append(f"includes benches/transient.spice {includes} times")
    if runs == 0:
        problems.append("never runs")
    return problems


def test_every_bench_deck_runs_the_included_setting_and_no_other(monkeypatch):
    decks = sorted(BENCHES.glob("*.sp"))
    assert {"osc.sp", "tune.sp", "mc.sp"} <= {deck.name for deck in decks}
    problems = [f"{deck.name} {problem}" for deck in decks for problem in setting_problems(deck)]
    assert problems == []

    monkeypatch.chdir(ROOT)
    for deck in decks:
        assert studies.read_bench(deck, SETTING).setting == transient.read(SETTING)


def test_the_deck_check_sees_an_own_transient(tmp_path):
    path = tmp_path / "osc.sp"
    path.write_text((BENCHES / "osc.sp").read_text().replace(".include benches/transient.spice",
                                                              ".option method=trap\n.tran 0.1p 3n"))
    assert setting_problems(path) == ["sets its own method or tolerance: .option method=trap",
                                      "runs its own transient: .tran 0.1p 3n",
                                      "includes benches/transient.spice 0 times"]


def test_a_study_deck_carries_the_setting_and_runs_it(monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = studies.read_bench()
    tt = corners.read()["tt"]
    text = studies.deck(bench, "check", tt, "vco.spice", 1.65, studies.kick_lines(bench), bench.setting, 2)
    lines = text.splitlines()
    assert [line for line in lines if line.lower().startswith((".tran", ".option method", "tran "))] == \
        [bench.setting.option_line(), bench.setting.tran_line()]
    assert lines[lines.index(".control") + 1:lines.index(".control") + 3] == ["run", "rusage traniter"]
    assert ".option seed=2" in lines


# BENCH REFUSALS

def osc_copy(folder, edit):
    text = (BENCHES / "osc.sp").read_text()
    edited = edit(text)
    assert edited != text
    path = folder / "osc.sp"
    path.write_text(edited)
    return path


def test_an_unedited_copy_of_the_osc_bench_reads(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = osc_copy(tmp_path, lambda text: text + "\n")
    assert studies.read_bench(path).setting == transient.read(SETTING)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("reset\nrun\n", "reset\ntran 0.05p 6n 5.3n 0.05p\n", 1),
     "runs a tran command of its own"),
    (lambda text: text.replace(".include benches/transient.spice", ".option method=gear\n"
                               ".include benches/transient.spice"), "sets its own transient or tolerance"),
    (lambda text: text.replace(".include benches/transient.spice\n", ""),
     "includes the transient setting benches/transient.spice 0 times"),
    (lambda text: text.replace(".include benches/transient.spice\n", ".include benches/transient.spice\n" * 2),
     "includes the transient setting benches/transient.spice 2 times"),
    (lambda text: re.sub(r"^run\n", "", text, flags=re.M), "never runs the setting's transient"),
    (lambda text: text.replace(".include benches/transient.spice", ".include other/transient.spice"),
     "includes other/transient.spice, not the setting benches/transient.spice"),
    (lambda text: text.replace(".control\n", ".control\noption method=trap\n", 1),
     "sets its own method or tolerance in its control block"),
], ids=["own_tran", "own_method", "no_include", "two_includes", "no_run", "other_include", "control_option"])
def test_a_bench_that_steps_round_the_setting_is_refused(tmp_path, monkeypatch, edit, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(studies.StudyError, match=re.escape(message)):
        studies.read_bench(osc_copy(tmp_path, edit))
