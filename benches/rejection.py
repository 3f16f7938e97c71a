"""Quadrature rejection of the whole readout at 2.89 MHz"""

import sys

from conversion import (BenchError, Corner, Resonator, compile_logic, convert_all, feedthrough_amplitude, find_codes,
                        held_parameters, progress, require_corner, window_amplitudes)
from shuri import measure

SQUARE_UV = 360.0
INPHASE_UA = 0.25
PLATE = 15e-12


def series_to_cp(series):
    """CP that, in series with both plates, gives the series capacitance."""
    return 1 / (1 / series - 2 / PLATE)


def main():
    corner = Corner.from_environment()
    require_corner(corner, "rejection")
    delay_code = int(held_parameters()["dly_code"])
    compile_logic(corner)
    frequency = Resonator().f0
    code, swing = find_codes(corner, delay_code, [frequency])[frequency]

    # Set CP for a 360 uV square across RREAD at this corner.
    measured = feedthrough_amplitude(corner, code, delay_code, 1e-12) * 1e6
    series = 1 / (1 / 1e-12 + 2 / PLATE) * SQUARE_UV / abs(measured)
    cp = series_to_cp(series)
    progress(f"{corner.name}: 1 pF gives {abs(measured):.1f} uV across RREAD, so CP is {cp * 1e12:.4f} pF")

    # Convert the CP square alone, then with an in-phase square beside it.
    feedthrough = Resonator(rm=None, cp=cp)
    found = convert_all(corner, {
        "rejection_cp": (code, delay_code, swing, feedthrough, 0.0, "rejection_cp.txt"),
        "rejection_both": (code, delay_code, swing, feedthrough, INPHASE_UA, "rejection_both.txt"),
    })
    alone, both = found["rejection_cp"], found["rejection_both"]
    quadrature_uv, _ = window_amplitudes(corner.folder / "rejection_cp.txt", corner.vdd)
    _, inphase_uv = window_amplitudes(corner.folder / "rejection_both.txt", corner.vdd)
    quadrature_uv, inphase_uv = abs(quadrature_uv) * 1e6, abs(inphase_uv) * 1e6
    progress(f"{corner.name}: squares of {quadrature_uv:.1f} uV in quadrature and {inphase_uv:.2f} uV in phase")
    if alone.overflow or both.overflow:
        raise BenchError("a rejection conversion overflowed, so its reading is no measure")

    rejection = measure.rejection_db(alone.signed, quadrature_uv, both.signed - alone.signed, inphase_uv)
    print(f"square_uv = {quadrature_uv:.2f}")
    print(f"residue_code = {alone.signed}")
    print(f"rejection_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        sys.exit(1)
