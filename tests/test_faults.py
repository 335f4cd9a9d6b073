"""Planted fault patch tests"""

import subprocess
import tomllib

from codara import ROOT


def faults():
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            yield path.name, fault


def test_every_patch_applies_and_says_what_it_is():
    listed = list(faults())
    assert listed, "no [[fault]] is configured"
    for config, fault in listed:
        patch = ROOT / fault["patch"]
        print(f"{config}: {fault['name']} from {fault['patch']}")
        assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()
        result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{fault['patch']} no longer applies:\n{result.stdout}"
        assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
