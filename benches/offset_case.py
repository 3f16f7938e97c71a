"""Whole-readout contrast with a transconductor offset and CHOP at its duty limit"""

import sys

import numpy as np

from chain import OFFSETS
from conversion import (BenchError, Corner, compile_logic, convert_all, find_codes, held_parameters, progress,
                        read_wrdata)
from shuri import measure
from shuri.resonator import Resonator

# A threshold shift on the mid comparator's VSW device moves CHOP's rising edge late and its falling edge early.
# On the triangle's slope of 2 x 0.62 V a period, 3.1 mV would put each edge 0.25% of the period off, but it
# made CHOP low only 0.76% longer than high at tt, so the shift is scaled up to 4.1 mV for the 1% limit.
DUTY_SHIFT = "@n.xshuri.xosc.xmid.xmn1.nsg13_lv_nmos[delvto] = 4.1m"
PAIR_SHIFT = "@n.xshuri.xcore.xgm.xmpp.nsg13_lv_pmos[delvto] = {offset}"
OFFSETS_MV = {"plus": 5, "minus": -5}


def duty_pct(corner, stem):
    """How much longer CHOP is low than high inside the window, in percent of the period."""
    time, (_, _, chop, enable, _, _) = read_wrdata(corner.folder / stem / "conversion.txt", 6)
    inside = enable > corner.vdd / 2
    rises = measure.crossings(time[inside], chop[inside], corner.vdd / 2, "rise")
    falls = measure.crossings(time[inside], chop[inside], corner.vdd / 2, "fall")
    if rises.size < 4 or falls.size < 4:
        raise BenchError(f"{stem}: too few CHOP edges in the window")
    highs = [fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)]
    period = float(np.mean(np.diff(rises)))
    return 100 * (period - 2 * float(np.mean(highs))) / period


def main():
    corner = Corner.from_environment()
    if corner.name != "tt":
        raise BenchError(f"the offset case runs at tt only, not at {corner.name}")
    delay_code = int(held_parameters(corner)["dly_code"])
    compile_logic(corner)
    resonator = Resonator()
    targets = {label: factor * resonator.f0 for label, factor in OFFSETS.items()}
    codes = find_codes(corner, delay_code, list(targets.values()), resonator)

    # Convert at the peak and 2% off it with each sign of the offset.
    jobs = {}
    for sign, offset in OFFSETS_MV.items():
        alters = (DUTY_SHIFT, PAIR_SHIFT.format(offset=f"{offset}m"))
        for label, target in targets.items():
            code, swing = codes[target]
            jobs[f"offset_{sign}_{label}"] = (code, delay_code, swing, resonator, alters)
    found = convert_all(corner, jobs)

    worst = None
    for sign in OFFSETS_MV:
        peak, below, above = (found[f"offset_{sign}_{label}"] for label in OFFSETS)
        contrast = measure.contrast_db(peak.signed, below.signed, above.signed)
        duty = duty_pct(corner, f"offset_{sign}_peak")
        progress(f"{sign} 5 mV: CHOP low {duty:.3f}% of the period longer than high")
        print(f"{sign}_peak_code = {peak.signed}")
        print(f"{sign}_below_code = {below.signed}")
        print(f"{sign}_above_code = {above.signed}")
        print(f"{sign}_duty_pct = {duty:.4f}")
        print(f"{sign}_contrast_db = {contrast:.3f}")
        worst = contrast if worst is None else min(worst, contrast)
    print(f"contrast_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"offset_case: {error}", file=sys.stderr)
        sys.exit(1)
