"""ngspice helper tests"""

import pytest

from codara import benches
from codara.spice import CORNERS, SimulationError, figures, header, run


def test_figures_reads_name_value_lines():
    text = "noise_mv = 2.125e-01\n  gain_lf             =  1.09e+01\nnot a figure\nx = nan\n"
    assert figures(text) == {"noise_mv": 0.2125, "gain_lf": 10.9}


def test_header_swaps_the_passive_corner():
    text = header(CORNERS["ss_hot"])
    print("ss_hot header names", [line for line in text.split("\n") if "res_high" in line][:1])
    assert "parameters_res_high" in text and "parameters_cap_high" in text and "res_nom" not in text
    assert ".temp 125" in text and ".param vdd=1.62" in text and ".param vcm=0.81" in text
    assert "MC_MM_SWITCH=1" in header(CORNERS["tt"], seed=3)


def test_header_without_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SimulationError):
        header(CORNERS["tt"])


def test_failed_simulation_raises():
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas op nothing find v(b) at=0\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(deck)


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benches.deck("comparator_noise", CORNERS["tt"], folder=tmp_path)
