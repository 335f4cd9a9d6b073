"""Bridge node parasitic tests"""

import hashlib
import json

import pytest

from codara.sizing import parasitic

UNIT = 75.645e-15

# P side: 10 + 2.5 + 3 fF of C_p, 1.41 + 0.5 + 0.25 fF to the LSB plates and dummy, 0.714 fF to the top plate
# N side: 20 + 1.5 fF of C_p, 1.41 fF to an LSB plate, 0.3 fF to the top plate
NETLIST = """* adc_core, extracted by Magic
.subckt adc_core top_p top_n vss
X0 xcdac_bridge_p bottom_p0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X1 xcdac_bridge_p dummy_p sky130_fd_pr__cap_mim_m3_1 w=6
+ l=6
X2 top_p xcdac_bridge_p sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
X5 top_p bottom_p5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X6 top_n bottom_n5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
C3 xcdac_bridge_n bottom_n0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC4 top_n xcdac_bridge_n sky130_fd_pr__cap_mim_m3_1 w = 4.27 l = {4.27} mult=1
Cw0 xcdac_bridge_p untied_substrate 10f
Cw1 vss xcdac_bridge_p 2.5e-15
Cw2 xcdac_bridge_p bottom_p0 1.41f ; plate term
Cw3 bottom_p4 xcdac_bridge_p 0.5fF
Cw4 xcdac_bridge_p dummy_p 250a
Cw5 xcdac_bridge_p top_p 0.7141f
Cw6 xcdac_bridge_p
+ bottom_p7 0.003p
Cw7 xcdac_bridge_n untied_substrate 20000a
Cw8 bottom_n5 xcdac_bridge_n c=1.5f
Cw9 xcdac_bridge_n bottom_n3 1.41f
Cw10 top_n xcdac_bridge_n 0.3f
Cw11 top_p vss 50f
Rsubstrate untied_substrate 0 1m
.ends adc_core
"""


def write(tmp_path, text, name="cdac.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_with_scale_suffixes():
    for word, farads in (("1.23f", 1.23e-15), ("2.5pF", 2.5e-12), ("4e-15", 4e-15), ("20000a", 2e-14),
                         ("3m", 3e-3), ("1meg", 1e6), ("'1.5f'", 1.5e-15), ("{0.5n}", 0.5e-9), ("7u", 7e-6)):
        assert parasitic.value(word) == pytest.approx(farads, rel=1e-12), word
    for word in ("1.2.3f", "1.23x", "f", "1.23fff", ""):
        with pytest.raises(ValueError):
            parasitic.value(word)


def test_hand_netlist(tmp_path):
    found = parasitic.figures(write(tmp_path, NETLIST), UNIT)
    print(json.dumps(found["sides"], indent=1))
    p, n = found["sides"]["p"], found["sides"]["n"]
    assert p["c_p_fF"] == pytest.approx(15.5, abs=1e-6)
    assert p["excluded_fF"] == pytest.approx({"lsb_plates": 2.16, "top_plate": 0.7141}, abs=1e-6)
    assert p["by_net_fF"] == pytest.approx({"untied_substrate": 10.0, "vss": 2.5, "bottom_p7": 3.0}, abs=1e-6)
    assert p["mim_count"] == 3
    assert n["c_p_fF"] == pytest.approx(21.5, abs=1e-6)
    assert n["excluded_fF"] == pytest.approx({"lsb_plates": 1.41, "top_plate": 0.3}, abs=1e-6)
    assert n["c_p_units"] == pytest.approx(21.5 / 75.645, abs=1e-4)
    assert (found["c_p_wiring_fF"], found["c_p_wiring_side"]) == (pytest.approx(21.5), "n")
    assert found["drawn_fF"]["unit"] == pytest.approx(75.645, abs=1e-3)


def test_the_cdac_alone_reads_with_its_own_names(tmp_path):
    cdac = NETLIST.replace("xcdac_bridge_", "bridge_").replace("adc_core", "cdac")
    found = parasitic.figures(write(tmp_path, cdac), UNIT)
    core = parasitic.figures(write(tmp_path, NETLIST, "adc_core.spice"), UNIT)
    print(f"cdac {found['bridges']}, core {core['bridges']}")
    assert found["bridges"] == {"p": "bridge_p", "n": "bridge_n"}
    assert core["bridges"] == {"p": "xcdac_bridge_p", "n": "xcdac_bridge_n"}
    assert found["sides"] == core["sides"]
    assert found["bridge_error_pct"] == core["bridge_error_pct"]
    pairs = {frozenset(net.replace("xcdac_", "") for net in key): farads for key, farads in balanced_pairs().items()}
    assert parasitic.bridge_error(pairs, "bridge_{side}") == pytest.approx(0.0, abs=1e-12)


def test_net_pair_in_either_order(tmp_path):
    base = NETLIST.replace("Cw11 top_p vss 50f\n", "")
    forward = base.replace(".ends", "Cx xcdac_bridge_p vss 4f\nCy xcdac_bridge_p bottom_p1 2f\nCz xcdac_bridge_n top_n 1f\n.ends")
    backward = base.replace(".ends", "Cx vss xcdac_bridge_p 4f\nCy bottom_p1 xcdac_bridge_p 2f\nCz top_n xcdac_bridge_n 1f\n.ends")
    one = parasitic.figures(write(tmp_path, forward, "forward.spice"), UNIT)
    other = parasitic.figures(write(tmp_path, backward, "backward.spice"), UNIT)
    assert one["sides"] == other["sides"]
    assert one["sides"]["p"]["c_p_fF"] == pytest.approx(19.5, abs=1e-6)
    assert one["sides"]["p"]["excluded_fF"]["lsb_plates"] == pytest.approx(4.16, abs=1e-6)
    assert one["sides"]["n"]["excluded_fF"]["top_plate"] == pytest.approx(1.3, abs=1e-6)


def test_larger_side_in_either_order(tmp_path):
    for larger, extra in (("p", "Ce xcdac_bridge_p vss 30f\n"), ("n", "Ce xcdac_bridge_n vss 30f\n")):
        found = parasitic.figures(write(tmp_path, NETLIST.replace(".ends", extra + ".ends"), f"{larger}.spice"), UNIT)
        print(f"{larger} larger: P {found['sides']['p']['c_p_fF']} fF, N {found['sides']['n']['c_p_fF']} fF")
        assert found["c_p_wiring_side"] == larger
        assert found["c_p_wiring_fF"] == max(side["c_p_fF"] for side in found["sides"].values())


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parasitic.figures(tmp_path / "absent.spice", UNIT)


@pytest.mark.parametrize("change", [
    ("Cw0 xcdac_bridge_p untied_substrate 10f", "Cw0 xcdac_bridge_p untied_substrate 1.0.0f"),
    ("Cw0 xcdac_bridge_p untied_substrate 10f", "Cw0 xcdac_bridge_p 10f"),
    ("Cw0 xcdac_bridge_p untied_substrate 10f", "Cw0 xcdac_bridge_p untied_substrate 10f ic=1"),
    ("Cw0 xcdac_bridge_p untied_substrate 10f", "V1 xcdac_bridge_p untied_substrate 10"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 1mx"),
    ("X0 xcdac_bridge_p bottom_p0 sky130_fd_pr__cap_mim_m3_1", "X0 xcdac_bridge_p bottom_p0 unit_cell"),
    (".ends adc_core", ".ends adc_core\n.subckt other a b\n.ends other"),
    (".ends adc_core", ""),
    ("* adc_core, extracted by Magic", "+ w=1"),
    ("* adc_core, extracted by Magic", ".include other.spice"),
    (".subckt adc_core", ".subckt comparator"),
])
def test_garbled_netlist_fails(tmp_path, change):
    old, new = change
    path = write(tmp_path, NETLIST.replace(old, new))
    with pytest.raises(ValueError) as error:
        parasitic.figures(path, UNIT)
    print(f"{new!r}: {error.value}")


@pytest.mark.parametrize("change", [
    ("xcdac_bridge_n", "xcdac_bridge_m"),
    ("Cw7 xcdac_bridge_n untied_substrate 20000a",
     "Cw7 xcdac_bridge_n untied_substrate 20000a\nR9 xcdac_bridge_n middle 10"),
    ("Cw7 xcdac_bridge_n untied_substrate 20000a",
     "Cw7 xcdac_bridge_n untied_substrate 20000a\nM1 xcdac_bridge_n g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
    # the cdac's own names inside a core are not its bridge nodes
    ("xcdac_bridge_", "bridge_"),
])
def test_bridge_net_missing_or_touched_by_other_devices_fails(tmp_path, change):
    old, new = change
    with pytest.raises(ValueError) as error:
        parasitic.figures(write(tmp_path, NETLIST.replace(old, new)), UNIT)
    print(f"{new!r}: {error.value}")


def test_command_writes_the_report(tmp_path, capsys):
    netlist = write(tmp_path, NETLIST)
    output = tmp_path / "cdac_parasitic.json"
    assert parasitic.main([str(netlist), "--output", str(output)]) == 0
    report = json.loads(output.read_text())
    print(capsys.readouterr().out)
    assert report["generated_by"].startswith("python3 -m codara.sizing.parasitic")
    assert report["netlist_sha256"] == hashlib.sha256(netlist.read_bytes()).hexdigest()
    assert report["netlist"] == str(netlist.resolve())
    assert report["c_p_wiring_fF"] == pytest.approx(21.5)
    assert report["c_p_fF"] == pytest.approx(report["c_p_units"] * 75.645, rel=1e-4)
    assert report["unit_fF"] == pytest.approx(75.645)


def balanced_pairs():
    """Both sides of an exact split DAC in fF: 31 fF of LSB plates and 1 fF of dummy on the bridge node,
    a bridge of 32/31 fF and 31 fF of MSB plates on the top plate."""
    pairs = {}
    for side in ("p", "n"):
        pairs[frozenset((f"bottom_{side}0", f"xcdac_bridge_{side}"))] = 31.0
        pairs[frozenset((f"dummy_{side}", f"xcdac_bridge_{side}"))] = 1.0
        pairs[frozenset((f"xcdac_bridge_{side}", f"top_{side}"))] = 32 / 31
        pairs[frozenset((f"bottom_{side}9", f"top_{side}"))] = 31.0
    return pairs


def test_charge_model_by_hand():
    pairs = balanced_pairs()
    assert parasitic.bridge_error(pairs) == pytest.approx(0.0, abs=1e-12)

    # 0.1 fF from the P LSB plates straight onto the N top plate: the LSB charge of both sides,
    # 2 x 31/32 fF, loses 0.1 fF against the 62 fF of the MSB plates
    pairs[frozenset(("bottom_p0", "top_n"))] = 0.1
    assert parasitic.bridge_error(pairs) == pytest.approx(32 * (31 / 16 - 0.1) / 62 - 1, rel=1e-9)

    # 0.2 fF from bridge_n onto top_p takes 0.2 x 31 / (32 + 32/31 + 0.2) fF off the N side's LSB charge,
    # and adds the same load to bridge_n
    pairs[frozenset(("xcdac_bridge_n", "top_p"))] = 0.2
    total = 32 + 32 / 31 + 0.2
    lsb_n = 31 / total * (32 / 31 - 0.2)
    hand = 32 * (31 / 32 - 0.1 + lsb_n) / 62 - 1
    print(f"hand bridge error {hand * 100:+.4f} %")
    assert parasitic.bridge_error(pairs) == pytest.approx(hand, rel=1e-9)

    # the same couplings on the other side give the same error
    mirrored = balanced_pairs()
    mirrored[frozenset(("bottom_n0", "top_p"))] = 0.1
    mirrored[frozenset(("xcdac_bridge_p", "top_n"))] = 0.2
    assert parasitic.bridge_error(mirrored) == pytest.approx(hand, rel=1e-9)


def test_equivalent_c_p_gives_the_schematic_the_same_error():
    unit, bridge = 75.645, 80.0
    assert parasitic.equivalent_c_p(32 * bridge / (32 * unit + bridge) - 1, unit, bridge) == pytest.approx(0.0, abs=1e-9)
    for error in (-0.0115, 0.004):
        c_p = parasitic.equivalent_c_p(error, unit, bridge)
        print(f"bridge error {error * 100:+.2f} % stands for {c_p:.3f} fF of C_p")
        assert 32 * bridge / (32 * unit + c_p + bridge) - 1 == pytest.approx(error, rel=1e-9)


def test_charge_model_refuses_a_floating_bridge():
    pairs = balanced_pairs()
    for key in [key for key in pairs if "xcdac_bridge_n" in key]:
        del pairs[key]
    with pytest.raises(ValueError):
        parasitic.bridge_error(pairs)
