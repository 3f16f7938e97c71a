#!/usr/bin/env python3
"""DCO frequency over all codes"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from shuri.measure import MeasureError, crossings, frequency_steps, settled_period, swing_vpp, turn_spike  # noqa: E402
from shuri.waveform import WaveformError, read_wrdata  # noqa: E402

CODES = 1024
# The specification's seven transient frequency points: six fixed codes, and the code that the first six put
# nearest 2.89 MHz at the run's own corner and sample, where the swing and the turn spike are measured too.
FIXED_CODES = [0, 170, 341, 512, 683, 1023]
SWING_MHZ = 2.89
VIRTUAL_GROUND = 0.375

# Start each run at the mid-level on the rising slope, so that the operating point loads VRH as the running
# triangle does on average (VRH settles through 1 kohm and 100 nF, far slower than any run).
START_VSW = 0.53

# Periods are timed where VSW passes 0.70 V, clear of the start and of the turns.
PERIOD_LEVEL = 0.70

# Nodes carried from one code's run into the next one's start. From the operating point VMID starts 3.5 mV
# below the value that it has at the start phase once the oscillator runs, because the comparators' inputs pull
# it along with VSW, and the first period came out 1.3e-3 long at ff_cold. Started from running values, the
# first period lies within 1e-4 of the settled ones, so only the highest code, which runs first, needs a
# period to settle.
CARRIED = {"vmid": "xosc.vmid", "vcm": "xosc.xamp.vcm", "vg": "xosc.vg", "feed": "xosc.feed",
           "vrh": "vrh", "vrl": "vrl"}

# The steering switches' inner nodes float between turns, and the operating point put them 0.1 to 0.2 V away
# from where the last turn leaves them, so the first high turn came 0.1 ns late at ss_cold. They are carried too.
CARRIED.update({f"ramp_{node}": f"xosc.xramp.{node}" for node in ("na", "nc1", "nc2", "pb1", "pb2", "pd")})

# Hold VRH and VRL at the first run's operating point. With VMID forced, the operating point moved them by
# about 40 uV through their 1 kohm, which their 100 us time constant kept for the whole run, and the periods
# came out 5.5e-5 long at ff_cold.
HELD = ("vrh", "vrl")

# From code 1023 to code 0 at ff_cold, VCM, VG and FEED rose at the start phase by 1.5, 2.1 and 6.0 mV, about in
# proportion to the DAC current (slopes in V/A below). The first code after the highest one is started on these
# slopes, and each later code on the line through the two codes above it.
FIRST_SLOPES = {"vcm": -45.6, "vg": -63.8, "feed": -187.0}

# At a 2 ns largest step the periods at ff_cold scattered by 1.5% from one cycle to the next, while 1 ns
# agreed with 0.5 ns within 1e-4. At 1 ns a turn now and then sent Newton away for good (a mismatch sample at
# code 170), so the runs take 0.7 ns, and a run that stops anyway is run again at 0.5 ns. A 1 ns step also read
# code 1023 at ff_cold 1.4e-4 slow against 0.7 ns, for 5 to 11% fewer iterations.
MAX_STEPS = (0.7e-9, 0.5e-9)
PRINT_STEP = 1e-9

# The turn spike lasts a few nanoseconds. Against a 0.25 ns largest step it read 17% low at 1 ns and 1.4% low
# at 0.5 ns, so the run that measures it takes 0.5 ns.
SPIKE_STEP = 0.5e-9

# First and last whole periods must agree within this fraction, about a quarter of a mean step at 2.9 MHz.
SETTLE_TOLERANCE = 2e-4

# A code started from running values is timed over one whole period on each slope, so its run ends 1.6 periods
# after the start instead of 2.14. The two periods lie half a period apart, so they must agree within half of
# SETTLE_TOLERANCE.
SLOPE_TOLERANCE = 1e-4

# Period plan at typical, T = charge / I + turns, which bounds each run's stop time
PLAN_CHARGE = 1.142e-11
PLAN_TURNS = 49.5e-9

REFERENCES = """* bias current and window levels, each through its own source impedance
ib ibias 0 10u
rib ibias 0 100meg
vrh vrh_src 0 0.84
rrh vrh_src vrh 1k
crh vrh 0 100n
vrl vrl_src 0 0.22
rrl vrl_src vrl 1k
crl vrl 0 100n
"""

THERM = " ".join(f"THERM[{k}]" for k in range(62, -1, -1))
BIN = " ".join(f"BIN[{k}]" for k in range(3, -1, -1))
DLY = " ".join(f"DLY[{k}]" for k in range(3, -1, -1))


def fail(text):
    sys.exit(f"dco: {text}")


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR") if name not in os.environ]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])


HEADER, NETLIST, VDD, WORKDIR = environment()

# signoff sets a seed only for a mismatch sample
SAMPLE = bool(os.environ.get("SIGNOFF_SEED"))


def decoder():
    """Behavioural sources that turn the voltage on node code into the DAC's bits."""
    lines = ["* code to thermometer and binary bits"]
    for k in range(62, -1, -1):
        lines.append(f"bth{k} THERM[{k}] 0 V = v(code) > {16 * k + 15.5} ? {VDD} : 0")
    for b in range(3, -1, -1):
        lines.append(f"bbin{b} BIN[{b}] 0 V = {VDD} * (floor(v(code) / {2 ** b} + 1e-6) - 2 * floor(v(code) / {2 ** (b + 1)} + 1e-6))")
    return lines


def sweep_decoder():
    """Bits for the sweep index on node index, with the thermometer count running fastest.

    Each step of the sweep then switches one unit, and the binary bits change only 16 times. Stepping through
    the codes in order switched two bits a step on average, and took three times the iterations.
    """
    lines = ["* sweep index to thermometer and binary bits"]
    for k in range(62, -1, -1):
        lines.append(f"bth{k} THERM[{k}] 0 V = (v(index) - 64 * floor(v(index) / 64 + 1e-6)) > {k + 0.5} ? {VDD} : 0")
    for b in range(3, -1, -1):
        lines.append(f"bbin{b} BIN[{b}] 0 V = {VDD} * (floor(v(index) / {64 * 2 ** b} + 1e-6) - "
                     f"2 * floor(v(index) / {64 * 2 ** (b + 1)} + 1e-6))")
    return lines


def sweep_codes():
    index = np.arange(CODES)
    return 16 * (index % 64) + index // 64


def run(stem, text, may_collapse=False):
    """Run one deck in the corner's folder and return its log, failing on any ngspice error.

    With may_collapse, a run whose time step collapsed returns None instead, so that it can be run again.
    """
    path = WORKDIR / f"{stem}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORKDIR, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (WORKDIR / f"{stem}.log").write_text(log)
    if may_collapse and re.search(r"(?im)^.*timestep too small.*$", log):
        return None
    found = re.search(r"(?im)^.*timestep too small.*$|^\s*error\b.*$|^.*simulation\(s\) aborted.*$", log)
    if result.returncode != 0 or found:
        fail(f"simulation {stem} failed ({found[0].strip() if found else 'exit ' + str(result.returncode)}), see {stem}.log")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"{stem}: {seconds:.1f} CPU s", flush=True)
    return log


def dac_currents():
    # The DAC and ramp come first, in the oscillator's order, so that a mismatch sample draws the same devices.
    # A step of the sweep is 33 nA, so the sweep converges currents to 1e-5 of their value.
    deck = ["DCO DAC current for every code", f".include {HEADER}", f".include {NETLIST}",
            ".option reltol=1e-5",
            f"vdd vdd 0 {VDD}", REFERENCES, "vindex index 0 0", *sweep_decoder(),
            f"xdac vdd 0 ibias {THERM} {BIN} out dco_dac",
            "vmeas idac out 0",
            "xramp vdd 0 idac q qb vg vsw feed osc_ramp", "vfeed feed 0 0.35", "vq q 0 0", f"vqb qb 0 {VDD}",
            f"vg vg 0 {VIRTUAL_GROUND}", f"vsw vsw 0 {START_VSW}",
            ".control", "save i(vmeas)", f"dc vindex 0 {CODES - 1} 1", "rusage all", "wrdata dac.txt i(vmeas)",
            ".endc", ".end"]
    run("dac", "\n".join(deck) + "\n")
    data = np.loadtxt(WORKDIR / "dac.txt", ndmin=2)
    if data.shape != (CODES, 2) or np.any(np.abs(data[:, 0] - np.arange(CODES)) > 1e-6):
        fail(f"the DAC sweep returned {data.shape[0]} of {CODES} codes")
    currents = np.empty(CODES)
    currents[sweep_codes()] = data[:, 1]
    return currents


def planned_period(current):
    return PLAN_CHARGE / current + PLAN_TURNS


def transient_deck(currents, code, max_step, stop, until=None, state=None, swing=False):
    """One code's transient, from the operating point or, with state, from another code's running values.

    With until, an edge and a count such as ("fall", 2), the run ends at that crossing of PERIOD_LEVEL. With swing,
    the voltage across RREAD is recorded at the spike's step.
    """
    lines = ["DCO periods with VSW loaded", f".include {HEADER}", f".include {NETLIST}",
             f".include {ROOT}/design/spice/oscillator.spice", f".include {ROOT}/benches/resonator_load.spice",
             # Plain Newton diverges on the delay line's inverter chain and leaves NaN behind for the
             # homotopy that follows, so the operating point goes straight to gmin stepping.
             ".option method=gear reltol=1e-4 noopiter" + (" autostop" if until else ""),
             f"vdd vdd 0 {VDD}", REFERENCES, f"vcode code 0 {code}", *decoder(),
             "* held delay code of the middle of the range",
             f"vd3 DLY[3] 0 {VDD}", "vd2 DLY[2] 0 0", "vd1 DLY[1] 0 0", "vd0 DLY[0] 0 0",
             f"xosc vdd 0 ibias vrh vrl {THERM} {BIN} {DLY} vsw chop chopb oscillator",
             "xload vsw resonator_load",
             "cchop chop 0 100f", "cchopb chopb 0 100f",
             "* start at the mid-level on the rising slope, ramp sinking from VG, comparators and latch to match"]
    if state is None:
        lines.append(f".ic v(vsw)={START_VSW} v(xosc.vg)={VIRTUAL_GROUND} v(xosc.feed)=0.35")
    else:
        lines.append(f".ic v(vsw)={START_VSW} " + " ".join(f"v({node})={state[name]:.7f}"
                                                         for name, node in CARRIED.items()))
    lines += [".ic v(xosc.set)=0 v(xosc.reset)=0 v(xosc.mid)=0",
              f".ic v(xosc.xlatch.qi)=0 v(xosc.xlatch.qbi)={VDD}"]
    if until:
        lines += ["* end the run once its last period is complete",
                  f".meas tran last_crossing when v(vsw)={PERIOD_LEVEL} {until[0]}={until[1]}"]

    lines += [".control", "save v(vsw)"]
    if swing:
        lines += ["save v(xload.vin) v(xload.vret)", f"tran {PRINT_STEP:.3g} {stop:.9e} 0 {max_step:.3g}",
                  "rusage all", f"wrdata period_{code}.txt v(vsw) v(xload.vin,xload.vret)"]
    else:
        carried = " ".join(f"v({node})" for node in CARRIED.values())
        lines += [f"save {carried}", f"tran {PRINT_STEP:.3g} {stop:.9e} 0 {max_step:.3g}", "rusage all",
                  f"wrdata period_{code}.txt v(vsw) {carried}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_transient(currents, code, stop, until=None, state=None, swing=False):
    """Run one code's transient, again at a smaller largest step if its time step collapses."""
    steps = sorted({min(SPIKE_STEP, step) for step in MAX_STEPS}, reverse=True) if swing else MAX_STEPS
    for attempt, max_step in enumerate(steps):
        last = attempt == len(steps) - 1
        deck = transient_deck(currents, code, max_step, stop, until, state, swing)
        if run(f"period_{code}", deck, may_collapse=not last) is not None:
            return
        print(f"period_{code}: the time step collapsed at a {max_step * 1e9:.1f} ns largest step, so the run is "
              f"repeated at {steps[attempt + 1] * 1e9:.1f} ns", flush=True)


def start_state(currents, states, code):
    """Carried nodes for a code's start, on a line in the DAC current from the codes run above it."""
    above = sorted(known for known in states if known > code)[:2]
    nearest = states[above[0]]
    if len(above) == 2:
        other = states[above[1]]
        slopes = {name: (nearest[name] - other[name]) / (currents[above[0]] - currents[above[1]]) for name in CARRIED}
    else:
        slopes = FIRST_SLOPES
    return {name: nearest[name] + slopes.get(name, 0.0) * (currents[code] - currents[above[0]]) for name in CARRIED}


def carried_state(code):
    """Carried nodes of a fixed code's record at its last rise through START_VSW, the held ones at its start."""
    try:
        time, traces = read_wrdata(WORKDIR / f"period_{code}.txt", 1 + len(CARRIED))
        starts = crossings(time, traces[0], START_VSW, "rise")
        if starts.size == 0:
            raise MeasureError(f"VSW never rises through {START_VSW} V")
    except (MeasureError, WaveformError) as error:
        fail(f"code {code}: {error}")
    return {name: float(trace[0] if name in HELD else np.interp(starts[-1], time, trace))
            for name, trace in zip(CARRIED, traces[1:])}


def slope_periods(code):
    """Mean period of a code started from running values, over one whole period on each slope, and those two periods."""
    try:
        time, traces = read_wrdata(WORKDIR / f"period_{code}.txt", 1 + len(CARRIED))
        rises = crossings(time, traces[0], PERIOD_LEVEL, "rise")
        if rises.size < 2:
            raise MeasureError(f"{rises.size} rises through {PERIOD_LEVEL} V; a whole period needs two")
        falls = crossings(time, traces[0], PERIOD_LEVEL, "fall")
        falls = falls[falls > rises[0]]
        if falls.size < 2:
            raise MeasureError(f"{falls.size} falls through {PERIOD_LEVEL} V; a whole period needs two")
        rising, falling = rises[1] - rises[0], falls[1] - falls[0]
        mean = 0.5 * (rising + falling)
        if abs(rising - falling) > SLOPE_TOLERANCE * mean:
            raise MeasureError(f"the period on the rising slope ({rising * 1e9:.3f} ns) and on the falling slope "
                               f"({falling * 1e9:.3f} ns) differ by {abs(rising - falling) / mean:.2e} of the mean, "
                               f"more than {SLOPE_TOLERANCE:.1e}, so the oscillator has not settled")
    except (MeasureError, WaveformError) as error:
        fail(f"code {code}: {error}")
    return float(mean), float(rising), float(falling)


def run_from_running(currents, states, code, ratio):
    """Mean period of a code started from the running state of the codes above it, and a line on its periods.

    The run stops within 3.4 planned periods, scaled by the ratio of the last measured period to its plan.
    """
    state = start_state(currents, states, code)
    run_transient(currents, code, 3.4 * ratio * planned_period(currents[code]), until=("fall", 2), state=state)
    mean, rising, falling = slope_periods(code)
    return mean, f"periods on the rising and falling slopes {rising * 1e9:.3f} and {falling * 1e9:.3f} ns"


def settled(code, signals):
    """Settled mean period of a run from the operating point, its first and last periods and crossings, and its record.

    The record before the first rise through PERIOD_LEVEL is left out, and so is the first period.
    """
    try:
        time, traces = read_wrdata(WORKDIR / f"period_{code}.txt", signals)
        rising = crossings(time, traces[0], PERIOD_LEVEL, "rise")
        if rising.size == 0:
            raise MeasureError(f"VSW never rises through {PERIOD_LEVEL} V")
        kept = time > rising[0]
        time, traces = time[kept], [trace[kept] for trace in traces]
        mean, first, last, start, stop = settled_period(time, traces[0], PERIOD_LEVEL, SETTLE_TOLERANCE)
    except (MeasureError, WaveformError) as error:
        fail(f"code {code}: {error}")
    return mean, first, last, start, stop, time, traces


def period_fit(currents, periods):
    """Period as a quadratic in 1 / I over the transient points, and its worst residual.

    The turn delay shrinks as the slope grows, and a straight line in 1 / I left 2 ns at code 512 at typical.
    """
    codes = np.array(sorted(periods))
    measured = np.array([periods[code] for code in codes])
    fit = np.polyfit(1 / currents[codes], measured, 2)
    residual = measured - np.polyval(fit, 1 / currents[codes])
    return fit, float(np.max(np.abs(residual)))


def main():
    currents = dac_currents()
    print(f"DAC current {currents[0] * 1e6:.3f} uA at code 0, {currents[-1] * 1e6:.3f} uA at code 1023", flush=True)
    if np.any(np.diff(currents) <= 0):
        print("DAC current is not monotonic", flush=True)

    # Run the highest code first, from the operating point, and leave out its first period, which the
    # comparators' pull on VMID lengthens. Each lower code then starts from running values.
    periods, states = {}, {}
    ratio = 1.25
    for code in sorted(FIXED_CODES, reverse=True):
        plan = planned_period(currents[code])
        if not states:
            run_transient(currents, code, 3.4 * ratio * plan, until=("rise", 4))
            periods[code], first, last, *_ = settled(code, 1 + len(CARRIED))
            detail = f"first and last periods {first * 1e9:.3f} and {last * 1e9:.3f} ns"
        else:
            periods[code], detail = run_from_running(currents, states, code, ratio)
        states[code] = carried_state(code)
        ratio = periods[code] / plan
        print(f"code {code}: {currents[code] * 1e6:.3f} uA, {1e-6 / periods[code]:.5f} MHz, {detail}", flush=True)

    # Take the seventh point at the code that the first six put nearest 2.89 MHz.
    fit, _ = period_fit(currents, periods)
    frequency = 1 / np.polyval(fit, 1 / currents)
    swing_code = int(np.argmin(np.abs(frequency - SWING_MHZ * 1e6)))
    if swing_code in periods:
        fail(f"code {swing_code}, nearest {SWING_MHZ} MHz, is already a fixed transient point")
    print(f"code {swing_code} lies nearest {SWING_MHZ} MHz by the fit ({frequency[swing_code] / 1e6:.5f} MHz)",
          flush=True)
    if SAMPLE:
        # The swing and spike rows hold at the corners, so a mismatch sample times its seventh point as the
        # lower codes, from running values.
        periods[swing_code], detail = run_from_running(currents, states, swing_code, ratio)
        print(f"code {swing_code}: {currents[swing_code] * 1e6:.3f} uA, {1e-6 / periods[swing_code]:.5f} MHz, {detail}",
              flush=True)
    else:
        # Run the swing code from the operating point to the same stop time as before. At ff_cold the turn spike
        # at this step reads between 1.80 and 1.90 of the square from one top turn to the next, and the figure is
        # the largest over the record, so a shorter record or another start reads up to 0.05 lower.
        stop = float(f"{3.4 * planned_period(currents[swing_code]):.6e}") * 1.25
        run_transient(currents, swing_code, stop, swing=True)
        periods[swing_code], first, last, start, stop, time, traces = settled(swing_code, 2)
        print(f"code {swing_code}: {currents[swing_code] * 1e6:.3f} uA, {1e-6 / periods[swing_code]:.5f} MHz, first "
              f"and last periods {first * 1e9:.3f} and {last * 1e9:.3f} ns", flush=True)
        try:
            swing = swing_vpp(time, traces[0], start, stop)
            spike, amplitude = turn_spike(time, traces[0], traces[1], start, time[-1])
        except MeasureError as error:
            fail(f"code {swing_code}: {error}")
        print(f"square across RREAD {amplitude * 1e3:.4f} mV", flush=True)

    fit, worst = period_fit(currents, periods)
    print(f"period fit worst residual {worst * 1e12:.1f} ps", flush=True)
    frequency = 1 / np.polyval(fit, 1 / currents)
    step_min, step_max = frequency_steps(frequency)

    # The end codes are transient points, so their frequencies are taken as simulated.
    print(f"f_low_mhz = {1e-6 / periods[0]:.5f}")
    print(f"f_high_mhz = {1e-6 / periods[CODES - 1]:.5f}")
    print(f"step_min_khz = {step_min / 1e3:.4f}")
    print(f"step_max_khz = {step_max / 1e3:.4f}")
    if not SAMPLE:
        print(f"swing_vpp = {swing:.5f}")
        print(f"turn_spike_mv = {spike * 1e3:.4f}")
        print(f"spike_ratio = {spike / amplitude:.4f}")


if __name__ == "__main__":
    main()
