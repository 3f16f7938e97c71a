"""Peak contrast, peak code and power of the whole readout"""

import sys

from conversion import BenchError, Corner, compile_logic, convert_all, find_codes, held_parameters, progress
from shuri import measure
from shuri.resonator import Resonator

OFFSETS = {"peak": 1.0, "below": 0.98, "above": 1.02}


def readings(corner, labels):
    """One conversion at each code nearest the bench resonator's peak or 2% off it."""
    delay_code = int(held_parameters()["dly_code"])
    compile_logic(corner)
    resonator = Resonator()
    targets = {label: OFFSETS[label] * resonator.f0 for label in labels}
    progress(f"{corner.name}: finding the codes nearest {', '.join(f'{value / 1e6:.4f}' for value in targets.values())} MHz")
    codes = find_codes(corner, delay_code, list(targets.values()), resonator)
    jobs = {f"chain_{label}": (codes[target][0], delay_code, codes[target][1], resonator)
            for label, target in targets.items()}
    found = convert_all(corner, jobs, lead="chain_peak")
    return {label: found[f"chain_{label}"] for label in targets}


def main():
    corner = Corner.from_environment()
    found = readings(corner, ("peak", "below", "above"))
    peak = found["peak"]
    contrast = measure.contrast_db(peak.signed, found["below"].signed, found["above"].signed)
    print(f"below_code = {found['below'].signed}")
    print(f"above_code = {found['above'].signed}")
    print(f"peak_signed = {peak.signed}")
    print(f"peak_mhz = {peak.frequency / 1e6:.5f}")
    print(f"contrast_db = {contrast:.3f}")
    print(f"peak_code = {abs(peak.signed)}")
    print(f"power_mw = {peak.power_mw:.4f}")
    print(f"drift_pct = {max(abs(reading.drift_pct) for reading in found.values()):.4f}")
    print(f"motional_error_pct = {max(abs(reading.motional_ratio - 1) for reading in found.values()) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
