"""Quadrature rejection of the whole readout at 2.89 MHz"""

import sys

import numpy as np

from conversion import (BenchError, Corner, compile_logic, convert_all, find_codes, held_parameters, progress,
                        read_wrdata, whole_span)
from shuri import measure
from shuri.resonator import Coupling, Resonator

SQUARE_UV = 360.0
# The turn spikes add up to about 0.5 uV to the in-phase square's demodulated figure, so the square is kept
# at about 6 uV (-178 codes at tt).
INPHASE_UA = 0.05


def series_to_cp(series, plate=Coupling().plate):
    """CP that, in series with both plates, gives the series capacitance."""
    return 1 / (1 / series - 2 / plate)


def window_square(corner, stem, in_phase):
    """The square across RREAD over the window's whole periods, in quadrature with VSW or in phase with it."""
    time, (vsw, across, _, enable, _, _) = read_wrdata(corner.folder / stem / "conversion.txt", 6)
    inside = enable > corner.vdd / 2
    time, vsw, across = time[inside], vsw[inside], across[inside]
    middle = 0.5 * (vsw.max() + vsw.min())
    whole, _ = whole_span(time, vsw, middle, f"{stem}: VSW inside the window")
    time, vsw, across = time[whole], vsw[whole], across[whole]
    reference = vsw - middle if in_phase else np.gradient(vsw, time)
    return abs(measure.demodulated_amplitude(time, across, reference)) * 1e6


def main():
    corner = Corner.from_environment()
    delay_code = int(held_parameters()["dly_code"])
    compile_logic(corner)

    # Find the code and the square that 1 pF gives there.
    frequency = Resonator().f0
    reference = Resonator(rm=None, cp=1e-12)
    (code, swing), square = find_codes(corner, delay_code, [frequency], reference, square=True)[frequency]

    # Set CP for a 360 uV square across RREAD at this corner.
    plate = Coupling().plate
    series = 1 / (1 / 1e-12 + 2 / plate) * SQUARE_UV / (square * 1e6)
    cp = series_to_cp(series)
    progress(f"{corner.name}: 1 pF gives {square * 1e6:.1f} uV across RREAD, so CP is {cp * 1e12:.4f} pF")

    # Convert the CP square alone, then with an in-phase square beside it.
    feedthrough = Resonator(rm=None, cp=cp)
    found = convert_all(corner, {
        "rejection_cp": (code, delay_code, swing, feedthrough, 0.0),
        "rejection_both": (code, delay_code, swing, feedthrough, INPHASE_UA),
    }, lead="rejection_both")
    alone, both = found["rejection_cp"], found["rejection_both"]
    if alone.overflow or both.overflow:
        raise BenchError("a rejection conversion overflowed, so its reading is no measure")
    quadrature_uv = window_square(corner, "rejection_cp", in_phase=False)
    inphase_uv = window_square(corner, "rejection_both", in_phase=True)
    progress(f"{corner.name}: squares of {quadrature_uv:.1f} uV in quadrature and {inphase_uv:.2f} uV in phase")

    rejection = measure.rejection_db(alone.signed, quadrature_uv, both.signed - alone.signed, inphase_uv)
    print(f"square_uv = {quadrature_uv:.2f}")
    print(f"inphase_uv = {inphase_uv:.3f}")
    print(f"residue_code = {alone.signed}")
    print(f"inphase_code = {both.signed - alone.signed}")
    print(f"drift_pct = {max(abs(alone.drift_pct), abs(both.drift_pct)):.4f}")
    print(f"rejection_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        sys.exit(1)
