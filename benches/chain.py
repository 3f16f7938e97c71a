"""Peak contrast, peak code, power and quadrature rejection of the whole readout"""

import sys

import numpy as np

from conversion import (BenchError, Corner, compile_logic, convert_all, find_codes, held_parameters, progress,
                        read_wrdata, whole_span)
from shuri import measure
from shuri.resonator import Coupling, Resonator

OFFSETS = {"peak": 1.0, "below": 0.98, "above": 1.02}
SQUARE_UV = 360.0


def series_to_cp(series, plate=Coupling().plate):
    """CP that, in series with both plates, gives the series capacitance."""
    return 1 / (1 / series - 2 / plate)


def window_square(corner, stem):
    """Amplitude of the square across RREAD in quadrature with VSW, over the window's whole periods."""
    time, (vsw, across, _, enable, _, _) = read_wrdata(corner.folder / stem / "conversion.txt", 6)
    inside = enable > corner.vdd / 2
    time, vsw, across = time[inside], vsw[inside], across[inside]
    middle = 0.5 * (vsw.max() + vsw.min())
    whole, _ = whole_span(time, vsw, middle, f"{stem}: VSW inside the window")
    time, vsw, across = time[whole], vsw[whole], across[whole]
    return abs(measure.demodulated_amplitude(time, across, np.gradient(vsw, time))) * 1e6


def readings(corner, labels=tuple(OFFSETS), feedthrough=True):
    """Conversions at the codes nearest the peak and 2% off it, and of the CP square alone at the peak's code."""
    delay_code = int(held_parameters(corner)["dly_code"])
    compile_logic(corner)
    resonator = Resonator()
    targets = {label: OFFSETS[label] * resonator.f0 for label in labels}
    progress(f"{corner.name}: finding the codes nearest {', '.join(f'{value / 1e6:.4f}' for value in targets.values())} MHz")
    codes = find_codes(corner, delay_code, list(targets.values()), resonator, square=True)
    jobs = {f"chain_{label}": (codes[target][0][0], delay_code, codes[target][0][1], resonator)
            for label, target in targets.items()}

    # Set CP for a 360 uV square across RREAD at the peak's code at this corner.
    if feedthrough:
        (peak_code, peak_swing), square = codes[targets["peak"]]
        plate = Coupling().plate
        series = 1 / (1 / resonator.cp + 2 / plate) * SQUARE_UV / (square * 1e6)
        cp = series_to_cp(series)
        progress(f"{corner.name}: {resonator.cp * 1e12:g} pF gives {square * 1e6:.1f} uV across RREAD, so CP alone "
                 f"is {cp * 1e12:.4f} pF")
        jobs["chain_cp"] = (peak_code, delay_code, peak_swing, Resonator(rm=None, cp=cp))

    found = convert_all(corner, jobs, lead="chain_peak" if "peak" in labels else None)
    return {stem.removeprefix("chain_"): reading for stem, reading in found.items()}


def rejection(corner, peak, alone):
    """Quadrature rejection: the CP square alone against the peak conversion's in-phase part."""
    if alone.overflow or peak.overflow:
        raise BenchError("a conversion for the rejection overflowed, so its reading is no measure")
    alone_uv = window_square(corner, "chain_cp")
    peak_uv = window_square(corner, "chain_peak")
    code, uv = measure.inphase_part(peak.signed, peak.demodulated_uv * 1e6, alone.signed,
                                    alone.demodulated_uv * 1e6, peak_uv / alone_uv)
    progress(f"{corner.name}: squares of {alone_uv:.1f} uV alone and {peak_uv:.1f} uV at the peak, in-phase part "
             f"{code:.1f} codes for {uv:+.2f} uV demodulated")
    return alone_uv, code, uv, measure.rejection_db(alone.signed, alone_uv, code, abs(uv))


def main():
    corner = Corner.from_environment()
    found = readings(corner)
    peak, alone = found["peak"], found["cp"]
    contrast = measure.contrast_db(peak.signed, found["below"].signed, found["above"].signed)
    square_uv, inphase_code, inphase_uv, rejection_db = rejection(corner, peak, alone)
    print(f"below_code = {found['below'].signed}")
    print(f"above_code = {found['above'].signed}")
    print(f"peak_signed = {peak.signed}")
    print(f"peak_mhz = {peak.frequency / 1e6:.5f}")
    print(f"contrast_db = {contrast:.3f}")
    print(f"peak_code = {abs(peak.signed)}")
    print(f"power_mw = {peak.power_mw:.4f}")
    print(f"drift_pct = {max(abs(reading.drift_pct) for reading in found.values()):.4f}")
    motional = [reading for label, reading in found.items() if label != "cp"]
    print(f"motional_error_pct = {max(abs(reading.motional_ratio - 1) for reading in motional) * 100:.3f}")
    print(f"square_uv = {square_uv:.2f}")
    print(f"residue_code = {alone.signed}")
    print(f"inphase_code = {inphase_code:.2f}")
    print(f"inphase_uv = {inphase_uv:.3f}")
    print(f"rejection_db = {rejection_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
