"""Stretch rows against the pending list"""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from codara.checks import pending
from codara.checks.pending import PendingError, parse_note

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stretch_report.json"

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50

[[spec]]
name = "sfdr"
figure = "linearity.sfdr_db"
min = 70
stretch = true

[[spec]]
name = "speed"
figure = "step.settle_ns"
max = 10
stretch = true
"""

BINDING_ONLY = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
"""

JUST_MISSED = "stretch row sfdr, missed: 69.99 dB (at least 70) at tt sample 3; 30 values from 69.99 to 72.5, 1 outside"
MET = "stretch row speed, met: 4.2 ns (at most 10) at ss_hot; 3 values from 1.3 to 4.2"
SPEED_MISSED = "stretch row speed, missed: 10.004 ns (at most 10) at ss_hot; 3 values from 1.3 to 10.004"
NOT_MEASURED = "stretch row speed, not measured: alpha has no layout yet"
OTHER = "the project's own commands, whose figures are taken as printed: linearity"

SFDR_ROW = "stretch:alpha:sfdr  The 64-point record limits SFDR, worst 69.99 dB.\n"
SPEED_ROW = "stretch:alpha:speed  Not measured until the layout exists.\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def report(folder, notes):
    return write(folder, "report.json", json.dumps({"checks": {"spec": {"notes": notes}}}))


def judge(folder, notes, pending_text, limits=LIMITS):
    return pending.check(report(folder, notes), write(folder, "alpha.limits.toml", limits),
                         write(folder, "pending", "alpha:spec:gain  open\n" + pending_text))


# notes

def test_real_notes_are_parsed():
    print(f"parsing the notes of {CASE.relative_to(ROOT)}")
    notes = json.loads(CASE.read_text())["checks"]["spec"]["notes"]
    parsed = {note.row: note for note in map(parse_note, notes) if note}
    for row, note in parsed.items():
        print(f"  {row}: {note.state} {note.figure}")
    assert parsed["sfdr"].state == "missed" and parsed["sfdr"].figure == 65.5825
    assert parsed["decision_time"].state == "met" and parsed["decision_time"].figure == 4.36906
    assert parsed["area"].state == "not measured" and parsed["area"].figure is None


@pytest.mark.parametrize("note", [
    "stretch row sfdr, missed: some dB (at least 70)",
    "stretch row sfdr, missed:",
    "stretch row sfdr, failed: 65.58 dB (at least 70)",
    "stretch row sfdr missed: 65.58 dB (at least 70)",
])
def test_garbled_note_is_not_parsed(note):
    print(f"parsing {note!r}")
    assert parse_note(note) is None


# missed rows

def test_just_missed_row_unlisted_fails(tmp_path):
    print("judging sfdr missed at 69.99 dB and not listed")
    problems = judge(tmp_path, [JUST_MISSED, MET, OTHER], "")
    assert problems == ["stretch:alpha:sfdr is not listed, but signoff reports sfdr missed"]


def test_just_missed_row_listed_passes(tmp_path):
    print("judging sfdr missed at 69.99 dB and listed with its figure")
    assert judge(tmp_path, [JUST_MISSED, MET, OTHER], SFDR_ROW) == []


def test_just_missed_max_row_needs_listing(tmp_path):
    print("judging speed missed at 10.004 ns against at most 10")
    problems = judge(tmp_path, [JUST_MISSED, SPEED_MISSED], SFDR_ROW)
    assert problems == ["stretch:alpha:speed is not listed, but signoff reports speed missed"]
    assert judge(tmp_path, [JUST_MISSED, SPEED_MISSED], SFDR_ROW + "stretch:alpha:speed  worst 10.00 ns\n") == []


@pytest.mark.parametrize("reason", ["worst 70.0 dB", "worst 69.9 dB", "worst 169.99 dB", "worst 69.991 dB", "no figure"])
def test_wrong_figure_fails(tmp_path, reason):
    print(f"judging sfdr listed with the reason {reason!r}")
    problems = judge(tmp_path, [JUST_MISSED, MET], f"stretch:alpha:sfdr  {reason}\n")
    assert problems == ["stretch:alpha:sfdr reason does not quote 69.99, the figure that signoff reports"]


def test_figure_is_rounded_to_two_decimals(tmp_path):
    note = JUST_MISSED.replace("69.99 dB", "65.5825 dB")
    print("judging sfdr missed at 65.5825 dB and listed as 65.58")
    assert judge(tmp_path, [note, MET], "stretch:alpha:sfdr  worst 65.58 dB.\n") == []


# met and unmeasured rows

def test_met_row_listed_fails(tmp_path):
    print("judging speed met and still listed")
    problems = judge(tmp_path, [JUST_MISSED, MET], SFDR_ROW + SPEED_ROW)
    assert problems == ["stretch:alpha:speed is listed, but signoff reports speed met"]


def test_not_measured_row_unlisted_fails(tmp_path):
    print("judging speed not measured and not listed")
    problems = judge(tmp_path, [JUST_MISSED, NOT_MEASURED], SFDR_ROW)
    assert problems == ["stretch:alpha:speed is not listed, but signoff reports speed not measured"]


def test_not_measured_row_listed_passes(tmp_path):
    print("judging speed not measured and listed")
    assert judge(tmp_path, [NOT_MEASURED, JUST_MISSED], SFDR_ROW + SPEED_ROW) == []


# notes that do not match the limits

def test_row_without_note_fails(tmp_path):
    print("judging a report without a note for speed")
    problems = judge(tmp_path, [JUST_MISSED, OTHER], SFDR_ROW)
    assert len(problems) == 1 and "speed has 0 notes" in problems[0]


@pytest.mark.parametrize("notes", [[MET, SPEED_MISSED], [SPEED_MISSED, MET]])
def test_row_with_two_notes_fails(tmp_path, notes):
    print(f"judging two notes for speed, {notes[0].split(',')[1].strip()} first")
    for listing in ("", SPEED_ROW):
        problems = judge(tmp_path, [JUST_MISSED] + notes, SFDR_ROW + listing)
        assert len(problems) == 1 and "speed has 2 notes" in problems[0]


def test_unparsed_note_fails(tmp_path):
    print("judging a report with a garbled stretch note")
    garbled = "stretch row speed, met: fast ns (at most 10)"
    problems = judge(tmp_path, [JUST_MISSED, MET, garbled], SFDR_ROW)
    assert problems == [f"note {garbled!r} in {tmp_path / 'report.json'} is not parsed"]


def test_note_that_is_not_text_fails(tmp_path):
    print("judging a report whose notes hold a table")
    problems = judge(tmp_path, [JUST_MISSED, MET, {"row": "speed"}], SFDR_ROW)
    assert problems == [f"note {{'row': 'speed'}} in {tmp_path / 'report.json'} is not text"]


def test_note_of_binding_row_fails(tmp_path):
    print("judging a stretch note that names the binding row gain")
    note = "stretch row gain, met: 55 dB (at least 50) at tt"
    problems = judge(tmp_path, [JUST_MISSED, MET, note], SFDR_ROW)
    assert len(problems) == 1 and "gain, which is not a stretch row" in problems[0]


def test_report_of_other_configuration_fails(tmp_path):
    print("judging the report of beta against the limits of alpha")
    data = {"name": "beta", "checks": {"spec": {"notes": [JUST_MISSED, MET]}}}
    write(tmp_path, "report.json", json.dumps(data))
    problems = pending.check(tmp_path / "report.json", write(tmp_path, "alpha.limits.toml", LIMITS),
                             write(tmp_path, "pending", SFDR_ROW))
    assert problems == [f"{tmp_path / 'report.json'} is the report of beta, not of alpha"]


def test_listed_binding_row_fails(tmp_path):
    print("judging stretch:alpha:gain in the list")
    problems = judge(tmp_path, [JUST_MISSED, MET], SFDR_ROW + "stretch:alpha:gain  worst 49.00 dB\n")
    assert len(problems) == 1 and "binding row" in problems[0]


# broken inputs

def test_missing_report_fails(tmp_path):
    print("judging a missing report")
    with pytest.raises(PendingError, match="missing"):
        pending.check(tmp_path / "report.json", write(tmp_path, "alpha.limits.toml", LIMITS),
                      write(tmp_path, "pending", SFDR_ROW))


@pytest.mark.parametrize("text", ['{"checks": {"spec": {"notes": [', "", "\x00\xff"])
def test_garbled_report_fails(tmp_path, text):
    print(f"judging a report holding {text!r}")
    write(tmp_path, "report.json", text)
    with pytest.raises(PendingError, match="not JSON"):
        pending.check(tmp_path / "report.json", write(tmp_path, "alpha.limits.toml", LIMITS),
                      write(tmp_path, "pending", SFDR_ROW))


@pytest.mark.parametrize("data", [{}, {"checks": {}}, {"checks": {"spec": {}}}, {"checks": {"spec": {"notes": "x"}}},
                                  {"checks": []}, []])
def test_report_without_notes_fails(tmp_path, data):
    print(f"judging the report {json.dumps(data)}")
    write(tmp_path, "report.json", json.dumps(data))
    with pytest.raises(PendingError, match="no list at checks.spec.notes"):
        pending.check(tmp_path / "report.json", write(tmp_path, "alpha.limits.toml", LIMITS),
                      write(tmp_path, "pending", SFDR_ROW))


def test_missing_limits_fails(tmp_path):
    print("judging without a limits file")
    with pytest.raises(FileNotFoundError):
        pending.check(report(tmp_path, [JUST_MISSED, MET]), tmp_path / "alpha.limits.toml",
                      write(tmp_path, "pending", SFDR_ROW))


def test_garbled_limits_fails(tmp_path):
    print("judging a garbled limits file")
    with pytest.raises(tomllib.TOMLDecodeError):
        judge(tmp_path, [JUST_MISSED, MET], SFDR_ROW, limits="[[spec]\nname = sfdr\n")


def test_garbled_pending_fails(tmp_path):
    print("judging a pending list with a one-space row")
    with pytest.raises(PendingError, match="not a 'KEY  reason' row"):
        judge(tmp_path, [JUST_MISSED, MET], "stretch:alpha:sfdr worst 69.99 dB\n")


# configurations without stretch rows

def test_configuration_without_stretch_rows_passes(tmp_path):
    print("judging a configuration whose limits hold no stretch row, without a report")
    limits = write(tmp_path, "alpha.limits.toml", BINDING_ONLY)
    assert pending.check(tmp_path / "report.json", limits, write(tmp_path, "pending", "alpha:spec:gain  open\n")) == []


def test_configuration_without_stretch_rows_rejects_listing(tmp_path):
    print("judging stretch:alpha:sfdr listed for limits without stretch rows")
    problems = judge(tmp_path, [], SFDR_ROW, limits=BINDING_ONLY)
    assert problems == ["stretch:alpha:sfdr names no row of alpha.limits.toml"]


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "codara.checks.pending", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_on_real_wording(tmp_path):
    limits = ROOT / "signoff" / "adc_core.limits.toml"
    good = write(tmp_path, "pending", "stretch:adc_core:sfdr  worst 65.58 dB at tt sample 17\n"
                                      "stretch:adc_core:area  no layout yet\n")
    print(f"running the check on {CASE.relative_to(ROOT)} with a complete list")
    result = run("--report", CASE, "--limits", limits, "--pending", good)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert sum(line.startswith("stretch:adc_core:") for line in result.stdout.splitlines()) == 3

    print("running it with the area row left out")
    short = write(tmp_path, "short", "stretch:adc_core:sfdr  worst 65.58 dB at tt sample 17\n")
    result = run("--report", CASE, "--limits", limits, "--pending", short)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "stretch:adc_core:area is not listed" in result.stderr


def test_command_on_missing_report_fails(tmp_path):
    print("running the check on a missing report")
    result = run("--report", tmp_path / "report.json", "--limits", ROOT / "signoff" / "adc_core.limits.toml",
                 "--pending", ROOT / "signoff" / "pending")
    print(result.stderr)
    assert result.returncode == 1 and "missing" in result.stderr
