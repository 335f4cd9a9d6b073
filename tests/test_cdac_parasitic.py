"""Extracted bridge parasitic tests"""

import json

from codara import ROOT
from codara.blocks.circuit import load_sizing
from codara.sizing import parasitic

EXTRACTED = ROOT / "build" / "extracted" / "adc_core.spice"
TOLERANCE_UNITS = 0.1


def test_stored_parasitic_matches_a_fresh_extraction():
    assert EXTRACTED.is_file(), "no extracted adc_core; signoff extract signoff/adc_core.toml adc_core writes it"
    assert parasitic.REPORT.is_file(), "no design/cdac_parasitic.json; run python3 -m codara.sizing.parasitic"
    print(f"parsing {EXTRACTED}")
    fresh = parasitic.figures(EXTRACTED)
    stored = json.loads(parasitic.REPORT.read_text())
    sizing = load_sizing()["cdac"]
    unit = fresh["unit_fF"]

    # compare each side with the stored report
    for side, values in fresh["sides"].items():
        before = stored["sides"][side]["c_p_fF"]
        print(f"{fresh['bridges'][side]}: fresh {values['c_p_fF']:.2f} fF, stored {before:.2f} fF")
        assert abs(values["c_p_fF"] - before) <= TOLERANCE_UNITS * unit, f"the stored C_p of side {side} is stale"

    # compare the sizing value with the sizing file
    print(f"sizing file C_p {sizing['c_p_fF']:.2f} fF, fresh {fresh['c_p_fF']:.2f} fF")
    assert abs(sizing["c_p_fF"] - fresh["c_p_fF"]) <= TOLERANCE_UNITS * unit, "design/sizing.json is stale"
