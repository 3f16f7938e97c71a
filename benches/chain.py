"""Peak contrast, peak code and power of the whole readout"""

import sys

from conversion import (BenchError, Corner, compile_logic, convert_all, find_codes, held_parameters, progress,
                        require_corner)
from shuri import measure
from shuri.resonator import Resonator

OFFSETS = {"below": 0.98, "peak": 1.0, "above": 1.02}


def readings(corner, labels):
    """One conversion at each code nearest the bench resonator's peak or 2% off it."""
    delay_code = int(held_parameters()["dly_code"])
    compile_logic(corner)
    resonator = Resonator()
    targets = {label: OFFSETS[label] * resonator.f0 for label in labels}
    progress(f"{corner.name}: finding the codes nearest {', '.join(f'{value / 1e6:.4f}' for value in targets.values())} MHz")
    codes = find_codes(corner, delay_code, list(targets.values()), resonator)
    jobs = {f"chain_{label}": (codes[target][0], delay_code, codes[target][1], resonator) for label, target in targets.items()}
    found = convert_all(corner, jobs)
    return {label: found[f"chain_{label}"] for label in targets}


def main():
    corner = Corner.from_environment()
    require_corner(corner, "chain")
    found = readings(corner, ("below", "peak", "above"))
    peak = found["peak"]
    contrast = measure.contrast_db(peak.signed, found["below"].signed, found["above"].signed)
    print(f"below_code = {found['below'].signed}")
    print(f"above_code = {found['above'].signed}")
    print(f"contrast_db = {contrast:.3f}")
    print(f"peak_code = {abs(peak.signed)}")
    print(f"power_mw = {peak.power_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
