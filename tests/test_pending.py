"""Pending list bookkeeping"""

import fnmatch
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from codara.checks.pending import STRETCH, PendingError, parse_pending, stretch_key_problems

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
CONFIGURATIONS = ("adc_core", "primitives", "trim_rom")
UNBUILT_KINDS = ("cells", "faults", "views", "study", "cases")


@dataclass
class Configuration:
    name: str
    benches: set
    cells: set
    faults: set


def read_limits(folder, names):
    limits = {}
    for name in names:
        path = Path(folder) / f"{name}.limits.toml"
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec")
        if not rows:
            raise ValueError(f"{path} has no [[spec]] rows")
        limits[name] = {row["name"]: row for row in rows}
    return limits


def load_with_includes(folder, path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        extra = load_with_includes(folder, Path(folder).parent / include)
        for table in ("bench", "cell", "fault"):
            data[table] = data.get(table, []) + extra.get(table, [])
    return data


def read_configurations(folder):
    configurations = {}
    for path in sorted(Path(folder).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        data = load_with_includes(folder, path)

        # name patched faults by their file
        faults = set()
        for fault in data.get("fault", []):
            if "name" in fault:
                faults.add(fault["name"])
            if "patch" in fault:
                faults.add(Path(fault["patch"]).name.removesuffix(".patch"))
        configurations[path.stem] = Configuration(
            name=path.stem,
            benches={bench["name"] for bench in data.get("bench", [])},
            cells={cell["name"] for cell in data.get("cell", [])},
            faults=faults,
        )
    return configurations


def covered(key, pending):
    return any(fnmatch.fnmatchcase(key, pattern) for pattern in pending)


def check_pending(pending, limits, configurations):
    problems = []

    # check every binding row
    for name, rows in limits.items():
        configuration = configurations.get(name)
        for row_name, row in rows.items():
            key = f"{name}:spec:{row_name}"
            if row.get("stretch"):
                if covered(key, pending):
                    problems.append(f"{key} is a stretch row and must not be listed")
                continue
            if covered(key, pending):
                continue
            if configuration is None:
                problems.append(f"{key} is not listed, and configuration {name} does not exist")
                continue
            source = row["figure"].split(".")[0]
            if source not in configuration.benches | configuration.cells:
                problems.append(f"{key} is not listed, and {name}.toml has no bench or cell {source}")

    # check the listed rows themselves
    for key, reason in pending.items():
        if not reason.strip():
            problems.append(f"{key} has no reason")
        parts = key.split(":")
        if parts[0] == "unbuilt":
            problems.extend(check_unbuilt(key, parts, configurations))
        elif parts[0] == STRETCH:
            problems.extend(stretch_key_problems(key, limits))
        elif parts[0] == "plan":
            # a bound of the plan that one of the project's own benches holds, missed
            if len(parts) != 3 or not all(parts):
                problems.append(f"{key} is not plan:BLOCK:FIGURE")
        elif parts[0] in limits and parts[1] == "spec":
            if len(parts) != 3 or not any(fnmatch.fnmatchcase(row, parts[2]) for row in limits[parts[0]]):
                problems.append(f"{key} names no row of {parts[0]}.limits.toml")
        elif parts[0] not in limits and parts[0] not in configurations:
            problems.append(f"{key} names no configuration")
    return problems


def check_unbuilt(key, parts, configurations):
    if len(parts) != 3 or parts[1] not in UNBUILT_KINDS:
        return [f"{key} is not unbuilt:KIND:NAME with KIND one of {', '.join(UNBUILT_KINDS)}"]
    kind, name = parts[1], parts[2]
    problems = []
    for configuration in configurations.values():
        held = configuration.cells if kind == "cells" else configuration.faults if kind == "faults" else set()
        if any(fnmatch.fnmatchcase(each, name) for each in held):
            problems.append(f"{key} is stale, {configuration.name}.toml already holds {name}")
    return problems


# made-up projects

def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50

[[spec]]
name = "phase"
figure = "pm.phase_deg"
min = 60

[[spec]]
name = "speed"
figure = "step.settle_ns"
max = 10
stretch = true
"""


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "signoff"
    write(folder, "alpha.limits.toml", LIMITS)
    write(folder, "beta.limits.toml", LIMITS)
    write(folder, "alpha.toml", 'include = "signoff/alpha.limits.toml"\n\n'
          '[[cell]]\nname = "amp"\n\n[[bench]]\nname = "ac"\ndeck = "ac.sp"\n\n'
          '[[fault]]\npatch = "tests/faults/short_load.patch"\nfails = "spec:gain"\n')
    return folder


def judge(folder, pending_text):
    pending = parse_pending(write(folder, "pending", pending_text))
    limits = read_limits(folder, ("alpha", "beta"))
    return check_pending(pending, limits, read_configurations(folder))


BETA_ROWS = "beta:spec:gain  not built\nbeta:spec:phase  not built\n"


def test_parser_reads_rows(tmp_path):
    print("parsing well-formed rows")
    text = "alpha:spec:gain  the bench is not built yet\n\nunbuilt:cells:amp   waits for the layout\n"
    assert parse_pending(write(tmp_path, "pending", text)) == {
        "alpha:spec:gain": "the bench is not built yet",
        "unbuilt:cells:amp": "waits for the layout",
    }


@pytest.mark.parametrize("line", [
    "alpha:spec:gain the bench is not built yet",
    "alpha:spec:gain",
    "alpha:spec:gain  ",
    "# alpha:spec:gain  a comment",
    "alpha  no check in the key",
    "  alpha:spec:gain  indented",
])
def test_parser_rejects_garbled_line(tmp_path, line):
    print(f"parsing garbled line {line!r}")
    path = write(tmp_path, "pending", f"alpha:spec:phase  open\n{line}\n")
    with pytest.raises(PendingError, match="not a 'KEY  reason' row"):
        parse_pending(path)


def test_parser_rejects_duplicate(tmp_path):
    print("parsing a key listed twice")
    path = write(tmp_path, "pending", "alpha:spec:gain  open\nalpha:spec:gain  again\n")
    with pytest.raises(PendingError, match="listed twice"):
        parse_pending(path)


def test_parser_rejects_garbled_copy_of_project_list(tmp_path):
    print("parsing a copy of signoff/pending with one garbled line")
    copy = tmp_path / "pending"
    shutil.copy(SIGNOFF / "pending", copy)
    lines = copy.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = re.sub(r"\s+", " ", lines[middle])
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(PendingError, match="not a 'KEY  reason' row"):
        parse_pending(copy)


def test_missing_pending_fails(tmp_path):
    print("parsing a missing pending file")
    with pytest.raises(FileNotFoundError):
        parse_pending(tmp_path / "pending")


def test_missing_limits_fails(project):
    print("reading a missing limits file")
    (project / "beta.limits.toml").unlink()
    with pytest.raises(FileNotFoundError):
        read_limits(project, ("alpha", "beta"))


def test_garbled_limits_fails(project):
    print("reading a garbled limits file")
    write(project, "beta.limits.toml", "[[spec]\nname = gain\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        read_limits(project, ("alpha", "beta"))


def test_empty_limits_fails(project):
    print("reading a limits file without rows")
    write(project, "beta.limits.toml", 'kind = "analog"\n')
    with pytest.raises(ValueError):
        read_limits(project, ("alpha", "beta"))


def test_complete_list_passes(project):
    print("judging a complete made-up list")
    assert judge(project, "alpha:spec:phase  no phase bench yet\n" + BETA_ROWS) == []


def test_unlisted_row_of_missing_configuration_fails(project):
    print("judging a list one row short for a configuration that does not exist")
    problems = judge(project, "alpha:spec:phase  no phase bench yet\nbeta:spec:gain  not built\n")
    assert problems == ["beta:spec:phase is not listed, and configuration beta does not exist"]


def test_unlisted_row_without_bench_fails(project):
    print("judging an unlisted row whose bench is not configured")
    problems = judge(project, BETA_ROWS)
    assert problems == ["alpha:spec:phase is not listed, and alpha.toml has no bench or cell pm"]


def test_unlisted_row_with_bench_passes(project):
    print("judging an unlisted row whose bench is configured")
    text = (project / "alpha.toml").read_text() + '\n[[bench]]\nname = "pm"\ndeck = "pm.sp"\n'
    write(project, "alpha.toml", text)
    assert judge(project, BETA_ROWS) == []


def test_unlisted_row_of_configured_cell_passes(project):
    print("judging an unlisted row whose figure belongs to a configured cell")
    write(project, "alpha.limits.toml", LIMITS.replace("pm.phase_deg", "amp.area_um2"))
    assert judge(project, BETA_ROWS) == []


def test_stretch_row_listed_fails(project):
    for key in ("alpha:spec:speed", "beta:spec:speed", "beta:spec:*"):
        print(f"judging a list that names the stretch row through {key}")
        problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + f"{key}  open\n")
        assert len(problems) == 1 and "stretch" in problems[0]


def test_unknown_spec_row_fails(project):
    print("judging a row that the limits file does not hold")
    problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + "alpha:spec:phase_margin  open\n")
    assert problems == ["alpha:spec:phase_margin names no row of alpha.limits.toml"]


def test_unknown_configuration_fails(project):
    print("judging a row of a configuration that is neither locked nor configured")
    problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + "gamma:lvs  open\n")
    assert problems == ["gamma:lvs names no configuration"]


def test_stale_unbuilt_rows_fail(project):
    base = "alpha:spec:phase  open\n" + BETA_ROWS
    for key in ("unbuilt:cells:amp", "unbuilt:faults:short_load"):
        print(f"judging stale row {key}")
        problems = judge(project, base + f"{key}  not built\n")
        assert len(problems) == 1 and "stale" in problems[0]
    for key in ("unbuilt:cells:amp2", "unbuilt:faults:short", "unbuilt:views:lef"):
        print(f"judging open row {key}")
        assert judge(project, base + f"{key}  not built\n") == []


def test_stale_fault_by_name_fails(project):
    print("judging an unbuilt fault that a named [[fault]] entry holds")
    text = (project / "alpha.toml").read_text() + '\n[[fault]]\nname = "open_tail"\nbuild = "true"\n'
    write(project, "alpha.toml", text)
    problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + "unbuilt:faults:open_tail  not built\n")
    assert len(problems) == 1 and "stale" in problems[0]


def test_unknown_unbuilt_kind_fails(project):
    for key in ("unbuilt:cell:amp2", "unbuilt:cells"):
        print(f"judging malformed unbuilt row {key}")
        problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + f"{key}  not built\n")
        assert len(problems) == 1 and "unbuilt:KIND:NAME" in problems[0]


def test_stretch_key_of_stretch_row_passes(project):
    for key in ("stretch:alpha:speed", "stretch:beta:speed"):
        print(f"judging stretch row {key}")
        assert judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + f"{key}  missed by 0.5 ns\n") == []


def test_stretch_key_of_binding_row_fails(project):
    print("judging stretch:alpha:gain, a binding row")
    problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + "stretch:alpha:gain  missed\n")
    assert len(problems) == 1 and "binding row" in problems[0]


def test_stretch_key_of_unknown_row_fails(project):
    for key in ("stretch:alpha:sped", "stretch:alpha:*"):
        print(f"judging {key}, which names no row")
        problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + f"{key}  missed\n")
        assert problems == [f"{key} names no row of alpha.limits.toml"]


def test_plan_keys(project):
    base = "alpha:spec:phase  open\n" + BETA_ROWS
    print("judging a missed bound of the plan")
    assert judge(project, base + "plan:switches:track_tau  missed at one crossing\n") == []
    for key in ("plan:switches", "plan:switches:track_tau:tt"):
        print(f"judging malformed plan row {key}")
        problems = judge(project, base + f"{key}  missed\n")
        assert len(problems) == 1 and "plan:BLOCK:FIGURE" in problems[0]


def test_malformed_stretch_key_fails(project):
    for key, message in (("stretch:alpha", "is not stretch:CONFIG:ROW"),
                         ("stretch:alpha:speed:tt", "is not stretch:CONFIG:ROW"),
                         ("stretch:gamma:speed", "names no configuration")):
        print(f"judging malformed stretch row {key}")
        problems = judge(project, "alpha:spec:phase  open\n" + BETA_ROWS + f"{key}  missed\n")
        assert len(problems) == 1 and message in problems[0]


def test_empty_reason_is_caught():
    print("judging a row with a blank reason")
    problems = check_pending({"beta:spec:gain": " ", "beta:spec:phase": "open"},
                             {"beta": {"gain": {"figure": "ac.gain_db"}, "phase": {"figure": "ac.phase_deg"}}}, {})
    assert problems == ["beta:spec:gain has no reason"]


# the project's own list

def test_project_pending_list():
    print("reading signoff/pending")
    pending = parse_pending(SIGNOFF / "pending")
    print(f"  {len(pending)} rows")

    print("reading the locked limits and the configurations")
    limits = read_limits(SIGNOFF, CONFIGURATIONS)
    configurations = read_configurations(SIGNOFF)
    print(f"  configurations present: {', '.join(sorted(configurations)) or 'none'}")
    assert set(configurations) <= set(CONFIGURATIONS)

    print("checking every row against the limits and the configurations")
    problems = check_pending(pending, limits, configurations)
    for problem in problems:
        print(f"  {problem}")
    assert problems == []
