"""Pending list and stretch rows"""

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"[A-Za-z0-9_*.-]+:[A-Za-z0-9_]+(:\S+)?")
ROW = re.compile(r"(?P<key>\S+)\s{2,}(?P<reason>\S.*)")

STRETCH = "stretch"
NOTE = re.compile(r"stretch row (?P<row>[A-Za-z0-9_]+), (?P<state>met|missed|not measured): (?P<detail>\S.*)")
FIGURE = re.compile(r"(?P<figure>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(\s|$)")
OPEN_STATES = ("missed", "not measured")


class PendingError(ValueError):
    pass


@dataclass
class Note:
    row: str
    state: str
    detail: str
    figure: float | None


def parse_pending(path):
    rows = {}

    # read one row a line
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.fullmatch(line.rstrip())
        if not match or not KEY.fullmatch(match["key"]):
            raise PendingError(f"{path}:{number}: not a 'KEY  reason' row: {line!r}")
        key, reason = match["key"], match["reason"].strip()
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def stretch_key_problems(key, limits):
    parts = key.split(":")
    if len(parts) != 3 or not all(parts):
        return [f"{key} is not stretch:CONFIG:ROW"]
    _, name, row = parts
    if name not in limits:
        return [f"{key} names no configuration with a limits file"]
    if row not in limits[name]:
        return [f"{key} names no row of {name}.limits.toml"]
    if limits[name][row].get("stretch") is not True:
        return [f"{key} names {row}, which is a binding row of {name}.limits.toml, not a stretch row"]
    return []


def parse_note(text):
    match = NOTE.fullmatch(text)
    if not match:
        return None
    figure = None
    if match["state"] != "not measured":
        number = FIGURE.match(match["detail"])
        if not number:
            return None
        figure = float(number["figure"])
    return Note(match["row"], match["state"], match["detail"], figure)


def quoted(figure):
    text = f"{figure:.2f}"
    return text, re.compile(rf"(?<![\d.]){re.escape(text)}(?!\d)")


def read_rows(path):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) and "name" in row for row in rows):
        raise PendingError(f"{path}: [[spec]] is not a list of named rows")
    return {row["name"]: row for row in rows}


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PendingError(f"{path} is missing, so signoff wrote no report")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} is not JSON: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    notes = spec.get("notes") if isinstance(spec, dict) else None
    if not isinstance(notes, list):
        raise PendingError(f"{path} has no list at checks.spec.notes")
    return report.get("name"), notes


def check(report_path, limits_path, pending_path):
    limits_path = Path(limits_path)
    if not limits_path.name.endswith(".limits.toml"):
        raise PendingError(f"{limits_path} is not named CONFIG.limits.toml")
    name = limits_path.name.removesuffix(".limits.toml")
    rows = read_rows(limits_path)
    stretch = [row for row, entry in rows.items() if entry.get("stretch") is True]
    pending = parse_pending(pending_path)
    problems = []

    # check the listed stretch rows of this configuration
    own = [key for key in pending if key.split(":")[:2] == [STRETCH, name]]
    for key in own:
        problems.extend(stretch_key_problems(key, {name: rows}))

    if not stretch:
        print(f"{name}: no stretch rows in {limits_path}, so none may be listed")
        return problems

    # match the report to the limits, allowing a variant's NAME-VARIANT
    report_name, report_notes = read_report(report_path)
    if report_name is not None and report_name != name and not str(report_name).startswith(f"{name}-"):
        problems.append(f"{report_path} is the report of {report_name}, not of {name}")

    # sort the report's stretch notes by row
    notes = {}
    for text in report_notes:
        if not isinstance(text, str):
            problems.append(f"note {text!r} in {report_path} is not text")
            continue
        if not text.startswith(STRETCH):
            continue
        note = parse_note(text)
        if note is None:
            problems.append(f"note {text!r} in {report_path} is not parsed")
        elif note.row not in stretch:
            problems.append(f"note {text!r} names {note.row}, which is not a stretch row of {limits_path}")
        else:
            notes.setdefault(note.row, []).append(note)

    # judge each stretch row against the list
    for row in stretch:
        key = f"{STRETCH}:{name}:{row}"
        found = notes.get(row, [])
        if len(found) != 1:
            print(f"{key}: {len(found)} notes in the report")
            problems.append(f"stretch row {row} has {len(found)} notes in {report_path}, not exactly one")
            continue
        note = found[0]
        listed = key in pending
        print(f"{key}: signoff reports {note.state}: {note.detail}; {'listed' if listed else 'not listed'}")
        if note.state == "met" and listed:
            problems.append(f"{key} is listed, but signoff reports {row} met")
        elif note.state in OPEN_STATES and not listed:
            problems.append(f"{key} is not listed, but signoff reports {row} {note.state}")
        elif note.state == "missed":
            text, pattern = quoted(note.figure)
            if not pattern.search(pending[key]):
                problems.append(f"{key} reason does not quote {text}, the figure that signoff reports")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.checks.pending")
    parser.add_argument("--report", type=Path, required=True, help="build/signoff/CONFIG/report.json")
    parser.add_argument("--limits", type=Path, required=True, help="signoff/CONFIG.limits.toml")
    parser.add_argument("--pending", type=Path, required=True, help="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        problems = check(arguments.report, arguments.limits, arguments.pending)
    except (PendingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    if problems:
        print(f"pending: {len(problems)} problems with the stretch rows of {arguments.limits}", file=sys.stderr)
        return 1
    print(f"pending: the stretch rows of {arguments.limits} agree with {arguments.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
