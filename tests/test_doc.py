"""Documentation figure tests"""

import subprocess

import pytest

from codara import ROOT
from codara.cells import picture
from codara.schematic.drawn import COPIES

FIGURES = ROOT / "doc" / "figures"
LAYOUT = ROOT / "build" / "gds" / "comparator.gds"


def test_schematic_figures_current(tmp_path):
    print(f"rendering every schematic into {tmp_path}")
    result = subprocess.run(["make", "--no-print-directory", "svg", f"FIGURES={tmp_path}"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    # the sized copies of the DAC switch share the figure of the drawn sheet
    schematics = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch") if path.stem not in COPIES)
    assert sorted(path.stem for path in tmp_path.glob("*.svg")) == schematics
    assert not [name for name in COPIES if (FIGURES / f"{name}.svg").exists()], "a sized copy has a figure"
    for name in schematics:
        print(f"comparing {name}.svg")
        committed = FIGURES / f"{name}.svg"
        assert committed.is_file(), f"doc/figures/{name}.svg is missing, run make doc"
        assert (tmp_path / f"{name}.svg").read_bytes() == committed.read_bytes(), \
            f"doc/figures/{name}.svg is stale, run make doc"


def test_layout_figure_current(tmp_path):
    path = picture.render(LAYOUT, tmp_path / "comparator_layout.png")
    print(f"comparing {path} with the committed picture")
    assert path.read_bytes() == (FIGURES / "comparator_layout.png").read_bytes(), \
        "doc/figures/comparator_layout.png is stale, run make doc"


def test_picture_fails_without_layout(tmp_path):
    print("drawing a layout that does not exist")
    with pytest.raises(FileNotFoundError, match="make layout"):
        picture.render(tmp_path / "none.gds", tmp_path / "none.png")
