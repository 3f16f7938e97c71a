"""Leaf schematics against their sources"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WRITER = ROOT / "tools" / "leaf_schematic.py"
LEAVES = ROOT / "design" / "leaves"
SCHEMATICS = ROOT / "design" / "xschem"

CELLS = sorted({path.stem for path in LEAVES.glob("*.py")} | {path.stem for path in SCHEMATICS.glob("*.sch")})


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    # write every leaf with a source into a scratch folder
    folder = tmp_path_factory.mktemp("xschem")
    cells = [cell for cell in CELLS if (LEAVES / f"{cell}.py").exists()]
    print(f"\nregenerating {len(cells)} leaves into {folder}")
    result = subprocess.run([sys.executable, str(WRITER), "--out", str(folder), *cells],
                            capture_output=True, text=True)
    print(result.stdout, end="")
    assert result.returncode == 0, f"leaf_schematic.py failed:\n{result.stderr}"
    return folder


def first_difference(committed, generated):
    for number, (old, new) in enumerate(zip(committed, generated), start=1):
        if old != new:
            return number, old, new
    number = min(len(committed), len(generated)) + 1
    old = committed[number - 1] if number <= len(committed) else "<end of file>"
    new = generated[number - 1] if number <= len(generated) else "<end of file>"
    return number, old, new


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_source(cell, regenerated):
    # check that both files exist
    assert (LEAVES / f"{cell}.py").exists(), f"{cell}: design/leaves/{cell}.py is missing"
    assert (SCHEMATICS / f"{cell}.sch").exists(), f"{cell}: design/xschem/{cell}.sch is missing"

    # compare line by line with the committed drawing
    committed = (SCHEMATICS / f"{cell}.sch").read_text().splitlines()
    generated = (regenerated / f"{cell}.sch").read_text().splitlines()
    if committed != generated:
        number, old, new = first_difference(committed, generated)
        pytest.fail(f"{cell}: design/xschem/{cell}.sch differs from its source at line {number}\n"
                    f"  committed: {old}\n  generated: {new}\n"
                    f"Change design/leaves/{cell}.py rather than the schematic, then run make schematics.")
