"""Crossing study tests"""

import json

import pytest

from codara.characterise import crossings

GOOD = {"noise_mv": 0.2, "offset_mv": -1.0, "decision_ns": 3.0, "gain": 10.0}


def test_judge_just_past_each_limit():
    assert crossings.judge(GOOD, 1.0) == []
    assert crossings.judge({**GOOD, "noise_mv": 0.5}, 1.0) == []
    assert len(crossings.judge({**GOOD, "noise_mv": 0.5001}, 1.0)) == 1
    # 6.0 mV of systematic offset leaves exactly three sigma of 1 mV inside the 9 mV band
    assert crossings.judge({**GOOD, "offset_mv": -6.0}, 1.0) == []
    assert len(crossings.judge({**GOOD, "offset_mv": -6.01}, 1.0)) == 1
    assert len(crossings.judge({**GOOD, "offset_mv": 6.01}, 1.0)) == 1
    assert len(crossings.judge({**GOOD, "decision_ns": 10.01}, 1.0)) == 1


def test_limits_come_from_the_specification(tmp_path):
    assert (crossings.NOISE_LIMIT_MV, crossings.OFFSET_BAND_MV, crossings.DECISION_LIMIT_NS) == (0.5, 9.0, 10.0)
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "comparator_noise"\n')
    with pytest.raises(KeyError):
        crossings.spec_limit("comparator_noise", garbled)
    with pytest.raises(KeyError):
        crossings.spec_limit("decision_time", garbled)


def test_worst_in_either_order():
    first = {"a": {"offset_mv": -2.0}, "b": {"offset_mv": 1.0}}
    second = {"b": {"offset_mv": 1.0}, "a": {"offset_mv": -2.0}}
    assert crossings.worst(first, "offset_mv") == ("a", -2.0)
    assert crossings.worst(second, "offset_mv") == ("a", -2.0)
    with pytest.raises(ValueError):
        crossings.worst({}, "offset_mv")


def test_signoff_report_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.signed_off_sigma(tmp_path / "absent.json")
    garbled = tmp_path / "report.json"
    garbled.write_text(json.dumps({"figures": {"spec.comparator_noise": 0.1}}))
    with pytest.raises(KeyError):
        crossings.signed_off_sigma(garbled)
    garbled.write_text(json.dumps({"figures": {"spec.comparator_offset_sigma": float("nan")}}))
    with pytest.raises(ValueError):
        crossings.signed_off_sigma(garbled)
    garbled.write_text(json.dumps({"figures": {"spec.comparator_offset_sigma": 1.2}}))
    assert crossings.signed_off_sigma(garbled) == 1.2
