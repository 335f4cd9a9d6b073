"""Switch bench tests"""

import math

import pytest

from codara.blocks.circuit import load_sizing
from codara.characterise import switches
from codara.spice import CORNERS

CELLS = ("dac_switch_msb16", "dac_switch_lsb1", "dac_switch_dummy", "top_switch")
MSB16 = "dac_switch_msb16"
TT = CORNERS["tt"]

GOOD_DAC = {
    "gap_sample_fall_bit0_ns": 0.1, "gap_bit_rise_ns": 0.1, "gap_bit_fall_ns": 0.1, "gap_sample_rise_bit1_ns": 0.1,
    "gap_sample_fall_bit1_ns": 0.1, "gap_sample_rise_bit0_ns": 0.1, "overlap_ns": 0.0, "track_up_lsb": 0.0,
    "track_down_lsb": 0.0, "crowbar_fc": -3.0, "crowbar_limit_fc": 20.0, "rise_charge_ratio": 1.02,
    "reference_tau_ns": 1.0, "ground_tau_ns": 0.8, "gate_tau_ns": 0.5, "gate_tau_level_v": 1.08,
    "track_offset_lsb": 0.01, "track_offset_level_v": 0.89,
}
GOOD_TOP = {"track_up_lsb": 0.0, "track_down_lsb": 0.0, "top_tau_ns": 1.2}


def schematic_folder():
    folder = switches.SCHEMATIC
    missing = [cell for cell in CELLS if not (folder / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"schematic netlists missing from {folder}: {', '.join(missing)}; run make netlists")
    return folder


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = schematic_folder()
    print(f"\nswitch bench: {', '.join(CELLS)} at tt on {folder}")
    return switches.characterise(CELLS, [TT], folder, runs=tmp_path_factory.mktemp("switches"))


# schematic cells at tt

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_cell_meets_every_bound(measured, cell):
    figures = measured[(cell, "tt")]
    for name, value in figures.items():
        print(f"{cell} at tt: {name} = {value:.5g}")
    assert switches.judge(cell, figures) == []


def test_ground_and_vref_paths_against_hand_rc(measured):
    # R of the sizing's 1 um device over the total width, times the bench's ideal capacitor
    sizing = load_sizing()
    size = sizing["switches"]["groups"]["msb16"]
    per_um = sizing["switch_figures"]["on_resistance_kohm_um"]["tt"]
    capacitance_pF = switches.capacitance_fF(MSB16, TT, sizing) * 1e-3
    figures = measured[(MSB16, "tt")]
    for path in ("ground", "reference"):
        width = size[path]["w"] * size[path]["nf"]
        hand = per_um[path] / width * capacitance_pF
        print(f"{path} path: bench {figures[f'{path}_tau_ns']:.4f} ns, R C {hand:.4f} ns "
              f"({per_um[path]:.4f} kohm um / {width:.2f} um x {capacitance_pF:.4f} pF)")
        assert figures[f"{path}_tau_ns"] == pytest.approx(hand, rel=0.2)


# bounds

def missed(cell, figures, **changes):
    return switches.judge(cell, {**figures, **changes})


def test_good_figures_pass():
    assert missed(MSB16, GOOD_DAC) == []
    assert missed(switches.TOP, GOOD_TOP) == []


@pytest.mark.parametrize("name", [name for name in GOOD_DAC if name.startswith("gap_")])
def test_gap_just_past_zero_fails(name):
    assert missed(MSB16, GOOD_DAC, **{name: 0.001}) == []
    assert len(missed(MSB16, GOOD_DAC, **{name: 0.0})) == 1
    assert len(missed(MSB16, GOOD_DAC, **{name: -0.001})) == 1


def test_overlap_must_be_zero():
    assert len(missed(MSB16, GOOD_DAC, overlap_ns=1e-6)) == 1


def test_crowbar_limit():
    assert missed(MSB16, GOOD_DAC, crowbar_fc=20.0) == []
    assert missed(MSB16, GOOD_DAC, crowbar_fc=-25.0) == []
    assert len(missed(MSB16, GOOD_DAC, crowbar_fc=20.01)) == 1


def test_rising_charge_at_least_c_vref():
    for inside in (1.0, 1.3):
        assert missed(MSB16, GOOD_DAC, rise_charge_ratio=inside) == []
    assert len(missed(MSB16, GOOD_DAC, rise_charge_ratio=0.999)) == 1


@pytest.mark.parametrize("name", ["track_up_lsb", "track_down_lsb", "track_offset_lsb"])
def test_track_error_either_sign(name):
    for inside in (0.1, -0.1):
        assert missed(MSB16, GOOD_DAC, **{name: inside}) == []
        if name in GOOD_TOP:
            assert missed(switches.TOP, GOOD_TOP, **{name: inside}) == []
    for outside in (0.1001, -0.1001):
        assert len(missed(MSB16, GOOD_DAC, **{name: outside})) == 1
        if name in GOOD_TOP:
            assert len(missed(switches.TOP, GOOD_TOP, **{name: outside})) == 1


def test_time_constants():
    assert missed(MSB16, GOOD_DAC, gate_tau_ns=1.0) == []
    assert len(missed(MSB16, GOOD_DAC, gate_tau_ns=1.001)) == 1
    bound = switches.TOP_TAU_BOUND_NS
    assert bound == pytest.approx(12.33, abs=0.01)
    assert missed(switches.TOP, GOOD_TOP, top_tau_ns=bound) == []
    assert len(missed(switches.TOP, GOOD_TOP, top_tau_ns=bound + 0.01)) == 1


def test_missing_or_not_finite_figure_fails():
    dummy = {name: GOOD_DAC[name] for name in ("gap_sample_fall_bit0_ns", "gap_sample_rise_bit0_ns", "overlap_ns",
                                                "track_up_lsb", "track_offset_lsb", "gate_tau_ns")}
    assert missed(switches.DUMMY, dummy) == []
    with pytest.raises(switches.BenchError):
        switches.judge(switches.DUMMY, {name: value for name, value in dummy.items() if name != "overlap_ns"})
    assert len(missed(switches.DUMMY, dummy, gate_tau_ns=math.nan)) == 1


# worst-of picks

def test_crossing_picks_in_either_order():
    assert switches.latest([0.18, 0.17]) == switches.latest([0.17, 0.18]) == 0.18
    assert switches.earliest([0.36, 0.27]) == switches.earliest([0.27, 0.36]) == 0.27
    with pytest.raises(switches.BenchError):
        switches.latest([])
    assert switches.worst_level([0.3, 0.5, 0.2]) == (1, 0.5)
    assert switches.worst_level([0.5, 0.3, 0.2]) == (0, 0.5)
    assert switches.worst_level([0.02, -0.05], abs) == (1, -0.05)
    assert switches.worst_level([-0.05, 0.02], abs) == (0, -0.05)
    with pytest.raises(switches.BenchError):
        switches.worst_level([])


def printed(cell, **changes):
    """A complete set of printed values of a cell's deck, settled staircase and all."""
    values = {name: 0.0 for name in switches.expected(cell)}
    values.update({f"tau_level{index}_ns": 0.2 for index in range(switches.TAU_LEVELS)})
    if switches.kind(cell) == "dac":
        values.update(charge_rise_fc=1020.0, charge_full_fc=1000.0, charge_fall_fc=1.0, leakage_ua=0.01, t_reference_far=1.0,
                      t_reference_near=1.0 + math.log(10), t_ground_far=1.0, t_ground_near=2.5)
    values.update(changes)
    return values


def test_gaps_take_the_later_device_off_and_the_earlier_on():
    # input gate off at 0.18 ns (its later device) and ground on at 0.25 ns, in both device orders
    for gate_n, gate_p in ((0.18, 0.12), (0.12, 0.18)):
        values = printed(MSB16, t_sample_fall_bit0_gate_n_off=gate_n, t_sample_fall_bit0_gate_p_off=gate_p,
                         t_sample_fall_bit0_ground_on=0.25)
        assert switches.derive(MSB16, TT, values)["gap_sample_fall_bit0_ns"] == pytest.approx(0.07)
    # reference off at 0.34 ns and the input gate's first device on at 0.27 ns, in both orders
    for gate_n, gate_p in ((0.36, 0.27), (0.27, 0.36)):
        values = printed(MSB16, t_sample_rise_bit1_reference_off=0.34, t_sample_rise_bit1_gate_n_on=gate_n,
                         t_sample_rise_bit1_gate_p_on=gate_p)
        assert switches.derive(MSB16, TT, values)["gap_sample_rise_bit1_ns"] == pytest.approx(-0.07)


def test_derived_figures():
    figures = switches.derive(MSB16, TT, printed(MSB16, tau_level6_ns=0.51, offset_level5_lsb=-0.04,
                                                 offset_level2_lsb=0.03))
    assert figures["gate_tau_ns"] == 0.51
    assert figures["gate_tau_level_v"] == pytest.approx(1.08)
    assert figures["track_offset_lsb"] == -0.04
    assert figures["track_offset_level_v"] == pytest.approx(0.89)
    assert figures["rise_charge_ratio"] == pytest.approx(1.02)
    # a hundredth of 200 uA at 2 MS/s over 44 falling bits is 22.7 fC
    assert figures["crowbar_limit_fc"] == pytest.approx(0.01 * 200e-6 / 2e6 / 44 * 1e15)
    assert figures["leakage_ua"] == pytest.approx(0.01)
    assert figures["reference_tau_ns"] == pytest.approx(1.0)
    assert figures["ground_tau_ns"] == pytest.approx(1.5 / math.log(10))


def test_unsettled_staircase_fails():
    switches.derive(MSB16, TT, printed(MSB16, before_level4_mv=0.19))
    with pytest.raises(switches.BenchError, match="before_level4_mv"):
        switches.derive(MSB16, TT, printed(MSB16, before_level4_mv=0.21))
    with pytest.raises(switches.BenchError, match="after_vcm_mv"):
        switches.derive(switches.TOP, TT, printed(switches.TOP, after_vcm_mv=-0.21))


# logs

def log(values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items()) + "\n"


def test_log_complete_parses():
    values = printed(MSB16)
    assert switches.parse(log(values), MSB16) == values


def test_log_with_missing_figure_fails():
    values = printed(MSB16)
    del values["charge_fall_fc"]
    with pytest.raises(switches.BenchError, match="charge_fall_fc"):
        switches.parse(log(values), MSB16)


def test_log_with_garbled_line_fails():
    text = log(printed(MSB16))
    with pytest.raises(switches.BenchError):
        switches.parse(text.replace("tau_level3_ns = 0.2", "tau_level3_ns = 0.2.1"), MSB16)
    with pytest.raises(switches.BenchError, match="tau_level3_ns"):
        switches.parse(text.replace("tau_level3_ns = 0.2", "tau_level3_ns = nan"), MSB16)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        switches.characterise([MSB16], [TT], tmp_path, runs=tmp_path / "runs")
    assert switches.main(["--netlists", str(tmp_path), "--cells", MSB16, "--corners", "tt",
                          "--report", str(tmp_path / "report.md")]) == 1
    assert not (tmp_path / "report.md").exists()


# deck

def test_deck_levels_and_capacitance(tmp_path):
    netlist = tmp_path / f"{MSB16}.spice"
    netlist.write_text(f".subckt {MSB16} in bit sample plate vref vdd vss\n"
                       "Xmgate_n plate sample_n in vss sky130_fd_pr__nfet_01v8_lvt\n"
                       "Xmgate_p plate sample_p in vdd sky130_fd_pr__pfet_01v8\n"
                       "Xmground plate ground_on vss vss sky130_fd_pr__nfet_01v8\n"
                       "Xmreference plate reference_b vref vdd sky130_fd_pr__pfet_01v8\n.ends\n")
    deck = switches.deck(MSB16, CORNERS["ss_hot"], netlist)
    unit = load_sizing()["cdac_figures"]["unit_fF"]["high"]
    assert f"cplate plate 0 {16 * unit:.4f}f" in deck
    # NMOS gates against 0.35 V, PMOS gates against the rail less 0.35 V
    assert "when v(xcell.ground_on)=0.35 rise=1" in deck
    assert "when v(xcell.reference_b)=1.27 fall=1" in deck
    assert "when v(xcell.sample_p)=1.27 rise=1" in deck
    assert switches.tau_levels(1.8)[0] == (0.0, 0.02)
    assert switches.tau_levels(1.8)[10] == (1.78, 1.8)
    assert switches.tau_levels(1.8)[5] == (0.89, 0.91)


def test_misses_pick_the_furthest_past_in_either_order():
    small = {**GOOD_DAC, "gap_sample_rise_bit1_ns": -0.05, "gate_tau_ns": 1.2}
    large = {**GOOD_DAC, "gap_sample_rise_bit1_ns": -0.25}
    first = {(MSB16, "tt"): small, (MSB16, "ss_hot"): large, ("dac_switch_lsb1", "tt"): GOOD_DAC}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        summary = switches.misses(results)
        assert summary["gap_sample_rise_bit1_ns"] == (2, (MSB16, "ss_hot", -0.25))
        assert summary["gate_tau_ns"] == (1, (MSB16, "tt", 1.2))
        assert set(summary) == {"gap_sample_rise_bit1_ns", "gate_tau_ns"}
    assert switches.misses({(MSB16, "tt"): GOOD_DAC}) == {}


def test_gate_nets_from_the_devices_on_the_plate():
    named = (f".subckt {MSB16} in bit sample plate vref vdd vss\nXmgate_n plate sample_n in vss "
             "sky130_fd_pr__nfet_01v8_lvt w=1\nXmgate_p plate sample_p in vdd sky130_fd_pr__pfet_01v8 w=1\n"
             "Xmground plate ground_on vss vss sky130_fd_pr__nfet_01v8 w=1\n"
             "Xmreference plate reference_b vref vdd sky130_fd_pr__pfet_01v8 w=1\n"
             "Xlogic sample_p reference_b vdd vdd sky130_fd_pr__pfet_01v8 w=1\n.ends\n")
    assert switches.gate_nets(named, MSB16) == {"gate_n": "sample_n", "gate_p": "sample_p", "ground": "ground_on",
                                                "reference": "reference_b"}
    # extracted fingers in either terminal order, with continuation lines and unnamed nets
    drawn = named.replace("sample_n", "net6").replace("ground_on", "net12").replace(
        "Xmgate_n plate net6 in vss sky130_fd_pr__nfet_01v8_lvt w=1",
        "X3 in net6 plate vss\n+ sky130_fd_pr__nfet_01v8_lvt w=1\nX7 plate net6 in vss sky130_fd_pr__nfet_01v8_lvt w=1")
    assert switches.gate_nets(drawn, MSB16)["gate_n"] == "net6"
    assert switches.gate_nets(drawn, MSB16)["ground"] == "net12"
    with pytest.raises(switches.BenchError, match="0 gate nets .* plate to vss"):
        switches.gate_nets(drawn.replace("Xmground plate net12 vss", "Xmground plate net12 vdd"), MSB16)
    with pytest.raises(switches.BenchError, match="2 gate nets"):
        switches.gate_nets(drawn.replace("X7 plate net6", "X7 plate net7"), MSB16)
    with pytest.raises(switches.BenchError, match="no subcircuit"):
        switches.gate_nets(named, "dac_switch_lsb1")
