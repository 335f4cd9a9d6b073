"""Schematic linearity acceptance tests"""

import pytest

from codara.analysis import acceptance

ROWS = {
    "dnl": {"max": 0.8, "unit": "LSB", "samples": 30},
    "dnl_corners": {"max": 0.8, "unit": "LSB"},
    "sndr_corners": {"min": 57, "unit": "dB"},
}


def corner_values(dnl=(0.1, 0.5, 0.4), sndr=(60.0, 59.0, 58.0)):
    values = []
    for corner, first, second in zip(acceptance.CORNERS, dnl, sndr):
        values += [("dnl_corners", corner, first), ("sndr_corners", corner, second)]
    return values + [("dnl", "tt sample 1", 0.2), ("dnl", "tt sample 2", 0.3), ("sfdr", "tt sample 1", 40.0)]


def test_schematic_holds_the_rows_at_three_corners():
    # design review case 3: the bridge sized for C_p must also serve the schematic with C_p added
    misses = acceptance.accept(0)
    assert not misses, "\n".join(misses)


def test_rows_come_from_the_locked_limits():
    rows = acceptance.binding_rows()
    print(f"binding linearity rows: {sorted(rows)}")
    assert {"dnl", "inl", "sndr", "dnl_corners", "inl_corners", "sndr_corners"} <= set(rows)
    assert "sfdr" not in rows, "a stretch row gates nothing"


def test_just_inside_and_just_past_each_limit():
    assert acceptance.judge(corner_values(), ROWS, 2) == []
    for dnl in ((0.8001, 0.1, 0.1), (0.1, 0.1, 0.8001)):
        misses = acceptance.judge(corner_values(dnl=dnl), ROWS, 2)
        print(misses)
        assert len(misses) == 1 and misses[0].startswith("dnl_corners")
    assert acceptance.judge(corner_values(dnl=(0.8, 0.1, 0.7999)), ROWS, 2) == []
    for sndr in ((56.99, 60.0, 60.0), (60.0, 60.0, 56.99)):
        misses = acceptance.judge(corner_values(sndr=sndr), ROWS, 2)
        assert len(misses) == 1 and misses[0].startswith("sndr_corners")


def test_a_missing_run_is_a_miss():
    values = [value for value in corner_values() if value[1] != "ss_hot"]
    misses = acceptance.judge(values, ROWS, 2)
    print(misses)
    assert sorted(misses) == ["dnl_corners at ss_hot: no figure", "sndr_corners at ss_hot: no figure"]
    assert acceptance.judge(corner_values(), ROWS, 3) == ["dnl at tt sample 3: no figure"]


def test_values_file_refusals(tmp_path):
    with pytest.raises(acceptance.AcceptanceError):
        acceptance.read_values(tmp_path / "absent.csv")
    cases = {
        "garbled": "row,where,value,unit,netlist\ndnl,tt,zero,LSB,schematic\n",
        "columns": "row,place,value\ndnl,tt,0.1\n",
        "extracted": "row,where,value,unit,netlist\ndnl,tt,0.1,LSB,extracted\n",
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        print(f"refusing the {name} values file")
        with pytest.raises(acceptance.AcceptanceError):
            acceptance.read_values(path)
    good = tmp_path / "good.csv"
    good.write_text("row,where,value,unit,netlist\ndnl,tt sample 1,0.25,LSB,schematic\n")
    assert acceptance.read_values(good) == [("dnl", "tt sample 1", 0.25)]


def test_the_bench_runs_on_the_core_schematic(tmp_path):
    config = tmp_path / "adc_core.toml"
    core = ('[[cell]]\nname = "adc_core"\nschematic = "build/netlists/adc_core.spice"\n\n'
            '[[bench]]\nname = "linearity"\ncell = "adc_core"\ncommand = "python3 -m codara.analysis.linearity"\n')
    config.write_text(core)
    print("refusing a core netlist that was never built")
    with pytest.raises(acceptance.AcceptanceError):
        acceptance.bench_netlist(config, tmp_path)
    netlist = tmp_path / "build" / "netlists" / "adc_core.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt adc_core\n.ends\n")
    assert acceptance.bench_netlist(config, tmp_path) == netlist
    cases = {
        "cdac": core.replace('cell = "adc_core"', 'cell = "cdac"'),
        "other schematic": core.replace("netlists/adc_core.spice", "netlists/cdac.spice"),
        "no core cell": "[[bench]]" + core.split("[[bench]]")[1],
        "two benches": core + core.split("\n\n")[1],
        "garbled": core.replace("[[bench]]", "[[bench"),
    }
    for name, text in cases.items():
        print(f"refusing the configuration with {name}")
        config.write_text(text)
        with pytest.raises(acceptance.AcceptanceError):
            acceptance.bench_netlist(config, tmp_path)
    with pytest.raises(acceptance.AcceptanceError):
        acceptance.bench_netlist(tmp_path / "absent.toml", tmp_path)
