"""The planted faults of signoff/dac.toml and signoff/dac_core.toml still apply to the sources."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_in_the_configurations_has_its_patch():
    named = set()
    for configuration in (ROOT / "signoff").glob("*.toml"):
        for line in configuration.read_text().splitlines():
            if line.startswith("patch = "):
                named.add(line.split('"')[1])
    assert named and named == {str(path.relative_to(ROOT)) for path in PATCHES}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_sources(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
