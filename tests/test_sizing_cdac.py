"""Capacitor DAC sizing tests"""

import json
import math
import shutil

import pytest

from codara.sizing import __main__ as writer
from codara.sizing import cdac, kit
from codara.spice import pdk_root

BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def constants():
    print("reading the MIM model and its corners from the kit")
    return cdac.read_kit()


@pytest.fixture(scope="module")
def limits():
    return cdac.read_limits()


def copy_kit(tmp_path):
    """The kit files that the sizing reads, copied under a scratch PDK root."""
    names = [cdac.CAPACITOR_MODELS, cdac.GENERATORS, cdac.LIBRARY, kit.GLOBALS]
    for name in names + [cdac.CAPACITOR_PARAMETERS.format(corner) for corner in ("nom", "low", "high")]:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / name, target)
    return tmp_path


def test_kit_constants_come_from_the_model_files(constants):
    corners = constants["corners"]
    print(f"nom {corners['nom']}, low {corners['low']}, high {corners['high']}")
    assert corners["nom"]["ca"] == pytest.approx(2.0e-15) and corners["nom"]["dw"] == pytest.approx(0.15)
    assert corners["high"]["ca"] == pytest.approx(2.23e-15) and corners["high"]["dw"] == pytest.approx(0.245)
    assert corners["low"]["ca"] == pytest.approx(1.78e-15) and corners["low"]["dw"] == pytest.approx(0.055)
    assert constants["mismatch"] == pytest.approx(4.7e-3)
    assert (constants["smallest_um"], constants["largest_um"]) == (2.0, 30.0)


def test_garbled_or_missing_kit_files_fail(tmp_path):
    root = copy_kit(tmp_path)
    print(f"copied the kit's files to {root}")
    assert cdac.read_kit(root)["corners"]["high"]["ca"] == pytest.approx(2.23e-15)
    with pytest.raises(FileNotFoundError):
        cdac.capacitance_parameters("nokit", root)

    # drop the area parameter
    parameters = root / cdac.CAPACITOR_PARAMETERS.format("low")
    parameters.write_text(parameters.read_text().replace("sw_cap_mim_ca", "sw_cap_other"))
    with pytest.raises(ValueError):
        cdac.read_kit(root)

    # change the mismatch term of the model card
    models = root / cdac.CAPACITOR_MODELS
    models.write_text(models.read_text().replace("sw_mm_cmim/sqrt(wc*lc*mult)", "sw_mm_cmim/sqrt(mult)"))
    with pytest.raises(ValueError):
        cdac.mim_model(root)

    # give two sections different corner factors
    library = root / cdac.LIBRARY
    library.write_text(library.read_text().replace(".param corner_factor=1", ".param corner_factor=2", 1))
    with pytest.raises(ValueError):
        cdac.library_parameter("corner_factor", root)
    with pytest.raises(KeyError):
        cdac.spec_limit("dnl", limits_file(tmp_path, 'name = "dnl"\n'))


def limits_file(tmp_path, row):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[spec]]\n{row}")
    return path


def test_unit_capacitance_at_each_corner(constants):
    # 2 fF x 6.15^2, 1.78 fF x 6.055^2 and 2.23 fF x 6.245^2
    corners = constants["corners"]
    assert cdac.capacitance(6, 6, corners["nom"]) == pytest.approx(75.645e-15, rel=1e-5)
    assert cdac.capacitance(6, 6, corners["low"]) == pytest.approx(65.260e-15, rel=1e-4)
    assert cdac.capacitance(6, 6, corners["high"]) == pytest.approx(86.970e-15, rel=1e-4)


def test_kt_c_bound_against_hand_calculation():
    # 2kT at 125 C is 1.09941e-20 J; LSB^2/12 at 1.62 V is 8.3427e-7 V^2, a tenth of it 8.3427e-8 V^2
    assert cdac.sampled_bound(125, 1.62) == pytest.approx(131.78e-15, rel=1e-3)
    # the same at 1.8 V, where LSB^2/12 is 1.02997e-6 V^2
    assert cdac.sampled_bound(125, 1.8) == pytest.approx(106.74e-15, rel=1e-3)
    hand = 2 * BOLTZMANN * 300.15 / (0.1 * (3.6 / 1024) ** 2 / 12)
    assert cdac.sampled_bound(27, 1.8) == pytest.approx(hand, rel=1e-9)


def test_kt_c_least_unit(constants, limits):
    # 32 low-corner units of 1.78 fF (w + 0.055)^2 must reach 131.78 fF, so w is 1.466 um
    figures = cdac.unit_figures(6.0, constants, limits)["kt_c"]
    print(f"kT/C: {figures}")
    assert figures["corner"] in ("ff_hot_low_supply", "ss_hot_low_passives")
    assert figures["least_unit_um"] == pytest.approx(1.466, abs=2e-3)
    assert cdac.least(cdac.noise_margins(1.467, constants))[1] >= 1
    assert cdac.least(cdac.noise_margins(1.465, constants))[1] < 1


def test_midscale_sigma_against_hand_calculation():
    # su = 0.47 % / 6.15, sb = 0.47 % / 4.4183 / sqrt 2; one side
    # 31744.998 su^2 + 901.876 sb^2 = 0.019051, half of it 0.0095254, so 0.09760 LSB
    unit, bridge = 4.7e-3 / 6.15, 4.7e-3 / 4.418291 / math.sqrt(2)
    assert cdac.midscale_sigma(unit, bridge) == pytest.approx(0.09760, rel=1e-3)
    assert cdac.midscale_sigma(unit, 0.0) == pytest.approx(unit * math.sqrt(31744.998 / 2), rel=1e-6)


def test_matching_bound_just_past_the_limit(constants, limits):
    # 3.5 sigma at 4.227 um: su 0.10738 %, sb 0.10569 %, sigma 0.13713 LSB, 0.4800 LSB
    figures = cdac.unit_figures(6.0, constants, limits)["matching"]
    print(f"matching: {figures}")
    assert figures["worst_of_samples_lsb"] == pytest.approx(0.3416, abs=1e-3)
    assert figures["least_unit_um"] == pytest.approx(4.227, abs=2e-3)
    least = figures["least_unit_um"]
    assert cdac.matching(least + 0.002, constants) <= 0.48 < cdac.matching(least - 0.002, constants)


def test_unit_choice(constants, limits):
    below = cdac.unit_bounds(5.5, constants, limits)
    chosen = cdac.unit_bounds(6.0, constants, limits)
    print(f"5.5 um {below}, 6.0 um {chosen}")
    assert below == {"kt_c": True, "matching": True, "drift": False}
    assert all(chosen.values())
    assert cdac.choose_unit(constants, limits) == 6.0


def test_least_width_by_bisection(constants):
    assert cdac.least_width(lambda width: width >= 4.23, constants) == pytest.approx(4.23, abs=2e-4)
    with pytest.raises(ValueError):
        cdac.least_width(lambda width: False, constants)


def test_bridge_with_no_parasitic(constants):
    # 32/31 x 75.645 fF is 78.085 fF; half side sqrt(19.5213) - 0.15 = 4.268 um, drawn 4.27 um
    size, figures = cdac.size_cdac(0.0, constants=constants, log=print)
    assert figures["bridge"]["c_b_exact_fF"] == pytest.approx(75.645 * 32 / 31, rel=1e-5)
    assert figures["bridge"]["c_b_32_over_31_unit_fF"] == pytest.approx(78.0852, abs=1e-3)
    assert size["bridge_half_um"] == 4.27
    assert figures["bridge"]["c_b_fF"] == pytest.approx(4 * 4.42 ** 2, rel=1e-5)
    assert size["c_p_source"] == "no extraction yet"


def test_bridge_with_one_unit_of_parasitic(constants):
    # 33/31 x 75.645 fF is 80.525 fF; half side sqrt(20.1313) - 0.15 = 4.337 um, drawn 4.34 um
    size, figures = cdac.size_cdac(75.645, "hand", constants=constants, log=print)
    assert figures["bridge"]["c_b_exact_fF"] == pytest.approx(80.5253, abs=1e-3)
    assert size["bridge_half_um"] == 4.34
    assert figures["bridge"]["c_b_fF"] == pytest.approx(4 * 4.49 ** 2, rel=1e-5)
    assert figures["bridge"]["c_p_units"] == pytest.approx(1.0, abs=1e-4)


def test_edge_drift_of_the_bridge_halves(constants):
    # (4.515 / 4.42)^2 / (6.245 / 6.15)^2 - 1 = +1.194 % and (4.325 / 4.42)^2 / (6.055 / 6.15)^2 - 1 = -1.225 %
    size, figures = cdac.size_cdac(0.0, constants=constants, log=print)
    assert size["bridge_half_um"] == 4.27
    high = figures["corners"]["ss_hot"]["bridge_over_unit_change_pct"]
    low = figures["corners"]["ff_cold"]["bridge_over_unit_change_pct"]
    print(f"Cb/Cu moves by {low:+.3f} % at low and {high:+.3f} % at high capacitance")
    assert high == pytest.approx(1.1944, abs=5e-3)
    assert low == pytest.approx(-1.2245, abs=5e-3)
    assert high == pytest.approx(1.15, abs=0.05)
    assert low == pytest.approx(-1.2, abs=0.05)


def test_boundary_dnl_at_the_design_point():
    for c_p in (0.0, 0.5, 1.5):
        assert cdac.boundary_dnl(1.0, (32 + c_p) / 31, c_p) == pytest.approx(0.0, abs=1e-12)
    # one unit of bridge too many is 31 (32/31 - 33/31) / (33/31) = -0.939 LSB
    assert cdac.boundary_dnl(1.0, 33 / 31, 0.0) == pytest.approx(1 + 31 * 32 / 33 - 32, rel=1e-9)


def test_boundary_dnl_sign_at_both_corners(constants):
    # ss_hot: 1 + (32 x 86.970 + 75.645) / (4.46 x 4.585^2) - 32 = -0.510 LSB
    # ff_cold: 1 + (32 x 65.260 + 75.645) / (3.56 x 4.395^2) - 32 = +0.469 LSB
    _, figures = cdac.size_cdac(75.645, "hand", constants=constants, log=print)
    corners = figures["corners"]
    assert corners["ss_hot"]["summed_dnl_lsb"] == pytest.approx(-0.5103, abs=2e-3)
    assert corners["ff_cold"]["summed_dnl_lsb"] == pytest.approx(0.4691, abs=2e-3)
    for values in corners.values():
        parts = figures["bridge"]["nominal_dnl_lsb"] + values["edge_dnl_lsb"] + values["c_p_dnl_lsb"]
        assert parts == pytest.approx(values["summed_dnl_lsb"], abs=1e-3)
        assert values["edge_dnl_lsb"] * values["c_p_dnl_lsb"] > 0, "the two drifts should add at each corner"


def test_parasitic_just_past_the_limit_is_refused(constants):
    limit = 1.5 * 75.645
    size, figures = cdac.size_cdac(limit * 0.999, "hand", constants=constants, log=print)
    print(f"summed DNL at the limit: {figures['worst']}")
    assert figures["worst"]["margin_lsb"] > 0.15
    with pytest.raises(ValueError):
        cdac.size_cdac(limit * 1.001, "hand", constants=constants, log=print)
    with pytest.raises(ValueError):
        cdac.size_cdac(-1.0, "hand", constants=constants, log=print)


def test_drift_check_just_past_the_limit():
    assert cdac.check_drift({"ss_hot": -0.7999, "ff_cold": 0.5}, 0.8) == ("ss_hot", -0.7999)
    for values in ({"ss_hot": 0.8001, "ff_cold": -0.1}, {"ss_hot": -0.1, "ff_cold": 0.8001},
                   {"ss_hot": -0.8001, "ff_cold": 0.1}):
        with pytest.raises(ValueError):
            cdac.check_drift(values, 0.8)


def test_least_and_greatest_in_either_order():
    assert cdac.least({"a": 2.0, "b": 1.0}) == ("b", 1.0)
    assert cdac.least({"b": 1.0, "a": 2.0}) == ("b", 1.0)
    assert cdac.greatest({"a": -0.6, "b": 0.5}) == ("a", -0.6)
    assert cdac.greatest({"b": 0.5, "a": -0.6}) == ("a", -0.6)
    for pick in (cdac.least, cdac.greatest):
        with pytest.raises(ValueError):
            pick({})


def test_drawn_ratio_against_hand_calculation(constants):
    # two 4.27 um halves of 2 fF/um^2 (4.42 um)^2 against one (6.15 um)^2 unit
    _, figures = cdac.size_cdac(0.0, constants=constants, log=print)
    ratio = figures["ratio"]
    print(f"bridge over unit: {ratio}")
    assert ratio["drawn"] == pytest.approx(78.1456 / 75.645, abs=2e-5)
    assert ratio["ideal"] == pytest.approx(32 / 31, abs=2e-5)


def test_area_and_switching_current(constants):
    # 63 plates of 36 um^2 and two of 4.27^2 on each side; 2 x 4.8438 pF x 1.8 V x 2 MHz
    _, figures = cdac.size_cdac(0.0, constants=constants, log=print)
    assert figures["area_um2"]["both_sides"] == pytest.approx(2 * (63 * 36 + 2 * 4.27 ** 2), abs=0.01)
    assert figures["switching"]["current_ua"] == pytest.approx(34.875, abs=0.01)


def test_metal4_coverage_matches_the_device_generator():
    from codara.layout.devices import CAP_COVERAGE
    assert CAP_COVERAGE == cdac.METAL4_COVERAGE


def test_parasitic_source_in_the_sizing_file(tmp_path):
    assert writer.bridge_parasitic(tmp_path / "absent.json") == (0.0, "no extraction yet")
    report = tmp_path / "cdac_parasitic.json"
    stored = {"netlist": "build/extracted/cdac.spice", "netlist_sha256": "ab" * 32, "c_p_fF": 12.5}
    report.write_text(json.dumps(stored))
    c_p, source = writer.bridge_parasitic(report)
    print(f"C_p {c_p} fF from {source}")
    assert c_p == 12.5 and "abababababab" in source
    report.write_text("{ not json")
    with pytest.raises(ValueError):
        writer.bridge_parasitic(report)
    report.write_text(json.dumps({"netlist": "x"}))
    with pytest.raises(KeyError):
        writer.bridge_parasitic(report)
