"""CHOP placement figure of the chop bench"""

import os
import re
import sys
from pathlib import Path

from shuri.fingerprint import FingerprintError, check, circuit
from shuri.measure import chop_placement_pct
from shuri.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "design" / "spice" / "chop_trim.spice"
LEVELS = [ROOT / "design" / "spice" / "oscillator.spice"]


def held_parameter(name, path=TRIM):
    """A .param value from the held trim file."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise SystemExit(f"{path}: expected one .param {name}, found {len(found)}")
    return float(found[0])


def check_trim(folder, path=TRIM):
    """Fail unless the held trim was made on the cells and oscillator that this run simulated."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"))
    try:
        check(Path(path).read_text(), circuit(netlist, LEVELS))
    except (OSError, FingerprintError) as error:
        raise SystemExit(f"{path}: {error}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set, so the CHOP threshold is unknown")
    check_trim(folder)
    delay = held_parameter("chop_delay_ns") * 1e-9
    print(f"reading {folder / 'chop.txt'} with a nominal delay of {delay * 1e9:.3f} ns", file=sys.stderr)
    time, (vsw, chop) = read_wrdata(folder / "chop.txt", 2)
    print(f"placement_pct = {chop_placement_pct(time, vsw, chop, vdd / 2, delay):.4f}")


if __name__ == "__main__":
    main()
