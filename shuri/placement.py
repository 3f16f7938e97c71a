"""CHOP placement figure of the chop bench"""

import os
import re
import sys
from pathlib import Path

from shuri.measure import chop_placement_pct
from shuri.waveform import read_wrdata

TRIM = Path(__file__).resolve().parent.parent / "design" / "spice" / "chop_trim.spice"


def held_parameter(name, path=TRIM):
    """A .param value from the held trim file."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise SystemExit(f"{path}: expected one .param {name}, found {len(found)}")
    return float(found[0])


def worst_placement(paths, chop_threshold, delay):
    """Worst CHOP placement over several records, each against its own mid-point crossings."""
    worst = 0.0
    for path in paths:
        time, (vsw, chop) = read_wrdata(path, 2)
        placement = chop_placement_pct(time, vsw, chop, chop_threshold, delay)
        print(f"{path.name}: {placement:.4f}% of the period", file=sys.stderr)
        worst = max(worst, placement)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set, so the CHOP threshold is unknown")
    delay = held_parameter("chop_delay_ns") * 1e-9
    names = sys.argv[1:] or ["chop.txt"]
    print(f"reading {', '.join(names)} with a nominal delay of {delay * 1e9:.3f} ns", file=sys.stderr)
    worst = worst_placement([folder / name for name in names], vdd / 2, delay)
    print(f"placement_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
