"""CHOP placement figure of the chop bench"""

import os
import re
import sys
from pathlib import Path

from shuri.fingerprint import FingerprintError, check, circuit
from shuri.measure import chop_delays, chop_placement_pct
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


def records(folder, band):
    """The chop bench's one record, or the band bench's records at the top and bottom of the band."""
    names = ("chop_top", "chop_bottom") if band else ("chop",)
    return [(name, folder / f"{name}.txt") for name in names]


def main():
    band = "--band" in sys.argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set, so the CHOP threshold is unknown")
    check_trim(folder)
    delay = held_parameter("chop_delay_ns") * 1e-9

    # one figure a record, and the worst of them
    worst = 0.0
    for name, path in records(folder, band):
        print(f"reading {path} with a nominal delay of {delay * 1e9:.3f} ns", file=sys.stderr)
        time, (vsw, chop) = read_wrdata(path, 2)
        placement = chop_placement_pct(time, vsw, chop, vdd / 2, delay)
        worst = max(worst, placement)
        if band:
            delays, period = chop_delays(time, vsw, chop, vdd / 2)
            print(f"{name}_mhz = {1e-6 / period:.4f}")
            print(f"{name}_lag_ns = {delays.mean() * 1e9:.4f}")
            print(f"{name}_pct = {placement:.4f}")
    print(f"placement_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
