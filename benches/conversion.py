"""Whole-readout conversions on transistors"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shuri import fingerprint, measure  # noqa: E402
from shuri.resonator import Coupling, Resonator, branch_phasors, periodic_start_state, start_state  # noqa: E402
from shuri.waveform import read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"
SPICE = ROOT / "design" / "spice"
TRIM = SPICE / "chop_trim.spice"
LOGIC_SOURCES = [ROOT / "benches" / "readout_cosim.sv", ROOT / "rtl" / "readout_ctrl.sv"]
PLATE_DC = 0.5
# Largest steps of the first run and of its reruns, for a run that stops with a collapsed time step. At
# ff_cold, where the edges are fastest, conversions stopped inside the window at 0.7 ns and passed at 0.5 ns.
LARGEST_STEPS = (0.7e-9, 0.5e-9, 0.6e-9, 0.85e-9)
FAST_CORNER_STEPS = {"ff_cold": (0.5e-9, 0.6e-9, 0.7e-9, 0.85e-9)}
STOP_TIME = 40e-6
START_PHASE = math.pi / 4
HARMONICS = 25

# Frequency plan of the DAC at typical, which starts the code search
PLAN_OFFSET = 13.1e-6
PLAN_LSB = 34.2e-9
PLAN_CHARGE = 1.142e-11
PLAN_TURNS = 49.5e-9
SEARCH_SPAN = 32
IDLE_PERIODS = 3
# Code nearest the bench resonator's 2.89 MHz at each corner in this deck (run 8 of the README), where the
# search for it starts
START_CODES = {"tt": 748, "ss_hot": 965, "ss_cold": 966, "ff_cold": 579}
# Niceness of the shorter conversions that run beside a bench's longest one
BESIDE_LEAD = 5


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


class StepCollapse(BenchError):
    """A run that stopped with a time step collapsed to nothing."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST") if name not in os.environ]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


@dataclass(frozen=True)
class Swing:
    frequency: float
    peak: float
    trough: float
    # VSW's settled harmonics about its mean, referred to the start of a run from start_level (empty before a
    # run measured them)
    harmonics: tuple = ()
    start_level: float = 0.0

    @property
    def amplitude(self):
        return 0.5 * (self.peak - self.trough)

    @property
    def middle(self):
        return 0.5 * (self.peak + self.trough)


@dataclass(frozen=True)
class Reading:
    code: int
    signed: int
    overflow: bool
    ready: float
    power_mw: float
    frequency: float
    drift_pct: float
    motional_ratio: float
    demodulated_uv: float


def progress(text):
    print(text, file=sys.stderr, flush=True)


LEVELS = [SPICE / name for name in ("oscillator.spice", "core.spice", "shuri.spice")]


def circuit_prints(corner):
    """Fingerprints of the cells and levels that this corner's runs simulate."""
    try:
        return fingerprint.circuit(corner.netlist, LEVELS)
    except (OSError, fingerprint.FingerprintError) as error:
        raise BenchError(f"can't fingerprint the circuit: {error}") from error


def held_parameters(corner, path=TRIM):
    """The .param values of the held trim file, which must have been made on the circuit simulated here."""
    text = Path(path).read_text()
    try:
        fingerprint.check(text, circuit_prints(corner))
    except fingerprint.FingerprintError as error:
        raise BenchError(f"{path}: {error}") from error
    values = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text))
    for name in ("dly_code", "chop_delay_ns"):
        if name not in values:
            raise BenchError(f"{path} has no .param {name}")
    return {name: float(value) for name, value in values.items()}


def compile_logic(corner):
    """The logic as the co-simulation runs it, compiled once into the corner's folder."""
    vvp = corner.folder / "readout.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, LOGIC_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError("iverilog failed on the logic: " + result.stderr.strip())


def planned_frequency(code):
    return 1 / (PLAN_CHARGE / (PLAN_OFFSET + code * PLAN_LSB) + PLAN_TURNS)


def planned_code(target):
    return round((PLAN_CHARGE / (1 / target - PLAN_TURNS) - PLAN_OFFSET) / PLAN_LSB)


def run_folder(corner, stem):
    """A folder of the run's own, with the compiled logic, because every run writes conversion.txt."""
    folder = corner.folder / stem
    folder.mkdir(exist_ok=True)
    shutil.copy(corner.folder / "readout.vvp", folder / "readout.vvp")
    return folder


def write_deck(corner, stem, code, dly_code, resonator, swing, converting=True, stop=STOP_TIME,
               largest_step=LARGEST_STEPS[0], alters=()):
    """The run's own top file: models, cells, the start state as parameters, then the conversion deck."""
    network = bench_network(resonator)
    if swing.harmonics:
        state = periodic_start_state(network, swing.frequency, swing.harmonics)
    else:
        state = start_state(network, swing.frequency, swing.amplitude, phase=START_PHASE)
    vsw_start = start_level(network, swing)
    motional = resonator.rm is not None
    lines = [
        f"* {stem}: code {code} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *(f".include {level}" for level in LEVELS),
        f".param code={code} dly_code={int(dly_code)}",
        f".param cp={network.cp:.6g} rm={network.rm:.6g} lm={network.lm:.6g} cm={network.cm:.6g}",
        f".param inductor_current={state.inductor_current if motional else 0:.6e}"
        f" inductor_voltage={state.inductor_voltage if motional else 0:.6e}",
        f".param plate_a={PLATE_DC + state.node_a:.6f} plate_b={PLATE_DC + state.node_b:.6f}",
        f".param vsw_start={vsw_start:.6f} rising={int(state.rising)}",
        f".param start_time={30e-9 if converting else 1.0:.4g} stop_time={stop:.4g} largest_step={largest_step:.4g}",
    ]
    # Apply a case's device shifts before the deck's own control block runs the operating point.
    if alters:
        lines += [".control", *(f"alter {alter}" for alter in alters), ".endc"]
    lines.append(f".include {DECK}")
    (run_folder(corner, stem) / f"{stem}.sp").write_text("\n".join(lines) + "\n")


def bench_network(resonator):
    """The resonator as the deck holds it, with a motional branch of no effect for the feedthrough alone."""
    return resonator if resonator.rm is not None else Resonator(rm=1e12, cp=resonator.cp)


def start_level(resonator, swing):
    """VSW at the start of a run, halfway up its rising ramp."""
    if swing.harmonics:
        return swing.start_level
    return swing.middle + start_state(resonator, swing.frequency, swing.amplitude, phase=START_PHASE).vsw


def run_spice(corner, stem, niceness=0):
    """Run one top file in the corner's folder and return its log; a failed run raises."""
    folder = corner.folder / stem
    log = folder / f"{stem}.log"
    command = ["ngspice", "-b", f"{stem}.sp"]
    if niceness:
        command = ["nice", "-n", str(niceness), *command]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    # Count the Icarus shim's reports of a rejected time step, and fail on every other error.
    reversals = len(re.findall(r"(?im)^error: time reversal .* in icarus shim vpi!$", text))
    if reversals:
        progress(f"{stem}: {reversals} time reversals in the Icarus shim")
    checked = re.sub(r"(?im)^error: time reversal .* in icarus shim vpi!$", "", text)
    # Name a collapse in words of our own, because signoff voids a run whose output quotes ngspice's message.
    collapse = re.search(r"(?im)timestep too small; time = ([-+0-9.eE]+),", checked)
    if collapse:
        raise StepCollapse(f"{stem}: the time step collapsed at {float(collapse[1]) * 1e6:.3f} us; see {log}")
    for pattern in (r"(?im)^\s*error[: ].*$", r"(?im)^.*simulation\(s\) aborted.*$"):
        found = re.search(pattern, checked)
        if found:
            raise BenchError(f"{stem}: '{found[0].strip()}'; see {log}")
    if result.returncode != 0:
        raise BenchError(f"{stem}: ngspice exited {result.returncode}; see {log}")
    usage = {name: re.search(rf"(?m)^{re.escape(name)}\s*=\s*([0-9.]+)", text) for name in
             ("Transient timepoints", "Transient iterations", "Transient load time", "Total analysis time (seconds)")}
    if all(usage.values()):
        progress(f"{stem}: {usage['Transient timepoints'][1]} time points, {usage['Transient iterations'][1]} iterations, "
                 f"{float(usage['Transient load time'][1]):.0f} s of device load in {float(usage['Total analysis time (seconds)'][1]):.0f} s "
                 "of analysis")
    return text


def simulate(corner, stem, *deck, niceness=0, **options):
    """Write and run one deck, and run it again with a smaller largest step if its time step collapses.

    ngspice with the kit's PSP sometimes stops at a sharp edge with its time step cut to nothing, at a point
    that moves with the largest step. Each stop is reported, and a figure only ever comes from a run that
    reached its end.
    """
    steps = FAST_CORNER_STEPS.get(corner.name, LARGEST_STEPS)
    for attempt, largest_step in enumerate(steps):
        write_deck(corner, stem, *deck, largest_step=largest_step, **options)
        try:
            return run_spice(corner, stem, niceness)
        except StepCollapse as error:
            if attempt == len(steps) - 1:
                raise
            progress(f"{error}; run again with a {steps[attempt + 1] * 1e9:.1f} ns largest step")


def printed(text, name, stem):
    found = re.findall(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", text)
    if not found:
        raise BenchError(f"{stem}: ngspice printed no {name}")
    return float(found[-1])


def record(corner, stem):
    """Time, VSW, the voltage across RREAD, CHOP, EN, the motional current and the integrator's VOD."""
    return read_wrdata(corner.folder / stem / "conversion.txt", 6)


def settled_swing(time, vsw, after, start):
    """Frequency, swing and harmonics of VSW over whole periods after the given time, in a run started at start.

    The harmonics are referred to t = 0, so that a run started from the same VSW finds the resonator in step
    with the oscillator's own phase, start-up lag included.
    """
    kept = time > after
    time, vsw = time[kept], vsw[kept]
    level = 0.5 * (vsw.max() + vsw.min())
    whole, periods = whole_span(time, vsw, level, f"VSW after {after * 1e6:.2f} us")
    period = float(periods.mean())
    peak, trough = float(vsw[whole].max()), float(vsw[whole].min())

    # Take VSW's harmonics over whole periods, referred to t = 0.
    omega = 2 * math.pi / period
    span = time[whole][-1] - time[whole][0]
    harmonics = tuple(complex(2 / span * np.trapezoid(vsw[whole] * np.exp(-1j * order * omega * time[whole]),
                                                     time[whole])) for order in range(1, HARMONICS + 1))
    return Swing(1 / period, peak, trough, harmonics, start)


def idle(corner, stem, code, dly_code, resonator, guess):
    """The readout at one code with the logic idle: VSW's settled frequency and swing, and the CP square."""
    stop = 0.2e-6 + IDLE_PERIODS / guess.frequency
    simulate(corner, stem, code, dly_code, resonator, guess, converting=False, stop=stop)
    time, (vsw, across, *_) = record(corner, stem)
    swing = settled_swing(time, vsw, 0.2e-6, start_level(bench_network(resonator), guess))
    kept = time > 0.2e-6
    time, vsw, across = time[kept], vsw[kept], across[kept]
    whole, _ = whole_span(time, vsw, swing.middle, f"VSW in {stem}")
    square = measure.demodulated_amplitude(time[whole], across[whole], np.gradient(vsw[whole], time[whole]))
    progress(f"{corner.name}: code {code} runs at {swing.frequency / 1e6:.5f} MHz, VSW {swing.trough:.3f} to "
             f"{swing.peak:.3f} V, CP square {abs(square) * 1e6:.1f} uV")
    return swing, abs(square)


def find_codes(corner, dly_code, targets, resonator, square=False, workers=2, tries=3):
    """The code nearest each target frequency, from pairs of idle runs of the whole readout.

    Each pair brackets the first target, and frequency is taken as linear in code between and a little beyond
    them, which holds to a small fraction of a step over 2% of the band. Where the line puts the first target
    outside the pair, as at a corner far from the plan, the next pair is centred on the line's code.
    """
    centre = planned_code(targets[0])
    if math.isclose(targets[0], Resonator().f0, rel_tol=1e-6):
        centre = START_CODES.get(corner.name, centre)
    for _ in range(tries):
        first = min(max(centre - SEARCH_SPAN // 2, 0), 1023 - SEARCH_SPAN)
        codes = (first, first + SEARCH_SPAN)
        guesses = [Swing(planned_frequency(code), 0.84, 0.22) for code in codes]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = list(pool.map(lambda pair: idle(corner, f"search_{pair[0]}", pair[0], dly_code, resonator, pair[1]),
                                 zip(codes, guesses)))
        (low, low_square), (high, _) = runs
        slope = (high.frequency - low.frequency) / SEARCH_SPAN
        if slope <= 0:
            raise BenchError(f"{corner.name}: frequency does not rise from code {codes[0]} to {codes[1]}")
        centre = codes[0] + round((targets[0] - low.frequency) / slope)
        if codes[0] - SEARCH_SPAN // 2 <= centre <= codes[1] + SEARCH_SPAN // 2:
            break
        progress(f"{corner.name}: {targets[0] / 1e6:.4f} MHz lies near code {centre}, outside codes {codes[0]} to "
                 f"{codes[1]}, so the search moves there")
    else:
        raise BenchError(f"{corner.name}: no pair of codes brackets {targets[0] / 1e6:.4f} MHz after {tries} pairs")
    found = {}
    for target in targets:
        code = codes[0] + round((target - low.frequency) / slope)
        if not 0 <= code <= 1023:
            raise BenchError(f"{corner.name}: {target / 1e6:.4f} MHz lies outside the codes (code {code})")
        nearest = low if abs(code - codes[0]) <= abs(code - codes[1]) else high
        frequency = low.frequency + slope * (code - codes[0])
        swing = Swing(frequency, nearest.peak, nearest.trough, nearest.harmonics, nearest.start_level)
        progress(f"{corner.name}: code {code} for {target / 1e6:.4f} MHz ({frequency / 1e6:.5f} MHz by the line)")
        found[target] = ((code, swing), low_square * frequency / low.frequency) if square else (code, swing)
    return found


def whole_span(time, value, level, what, inside=None):
    """Mask of the samples from the first to the last rising crossing of level, and the whole periods between.

    The crossings are sought only where inside is true, if it is given.
    """
    looked = slice(None) if inside is None else inside
    try:
        periods, first, last = measure.whole_periods(time[looked], value[looked], level)
    except measure.MeasureError as error:
        raise BenchError(f"{what}: {error}") from error
    return (time >= first) & (time <= last), periods


def window_figures(time, vsw, across, chop, enable, motional, vdd, resonator, coupling=Coupling()):
    """Frequency, drift, motional amplitude against its phasor, and the demodulated input over the window."""
    inside = np.nonzero(enable > vdd / 2)[0]
    if inside.size < 10:
        raise BenchError("EN was never high, so the window was not recorded")
    start, stop = time[inside[0]], time[inside[-1]]
    kept = (time >= start) & (time <= stop)
    t, v = time[kept], vsw[kept]
    level = 0.5 * (v.max() + v.min())
    whole, periods = whole_span(time, vsw, level, "VSW inside the window", kept)
    if periods.size < 9:
        raise BenchError(f"only {periods.size} whole periods of VSW inside the window")
    drift = 100 * (periods[-4:].mean() - periods[:4].mean()) / periods.mean()
    frequency = 1 / periods.mean()

    # Fit the fundamentals of the motional current and of VSW over whole periods.
    t = time[whole]
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t)])
    weights = np.gradient(t) ** 0.5

    def fundamental(signal):
        fit, *_ = np.linalg.lstsq(basis * weights[:, None], signal[whole] * weights, rcond=None)
        return math.hypot(fit[0], fit[1])

    ratio = float("nan")
    if resonator.rm is not None:
        expected = branch_phasors(resonator, coupling, frequency, fundamental(vsw))["motional"]
        ratio = fundamental(motional) / abs(expected)

    demodulated = measure.demodulated_amplitude(t, across[whole], chop[whole] - vdd / 2)
    return frequency, drift, ratio, demodulated


def convert(corner, stem, code, dly_code, swing, resonator, alters=(), niceness=0):
    """One conversion to READY, started from the resonator's steady state at the code's frequency.

    Each of alters is an ngspice alter command's argument (a device parameter and its value) applied first.
    """
    text = simulate(corner, stem, code, dly_code, resonator, swing, niceness=niceness, alters=alters)
    level = corner.vdd / 2
    result = sum(int(printed(text, f"result{index}_level", stem) > level) << index for index in range(11))
    sign = int(printed(text, "sign_level", stem) > level)
    overflow = printed(text, "overflow_level", stem) > level
    ready = printed(text, "ready_time", stem)
    power = -printed(text, "supply_current", stem) * corner.vdd * 1e3
    signed = measure.signed_code(result, sign)
    time, (vsw, across, chop, enable, motional, _) = record(corner, stem)
    frequency, drift, ratio, demodulated = window_figures(time, vsw, across, chop, enable, motional, corner.vdd,
                                                         resonator)
    reading = Reading(code, signed, overflow, ready, power, frequency, drift, ratio, demodulated)
    progress(f"{corner.name}: {stem} at code {code} reads {signed}{' (overflow)' if overflow else ''}, READY at "
             f"{ready * 1e6:.2f} us, {power:.3f} mW, {frequency / 1e6:.5f} MHz in the window, drift {drift:+.4f}%, "
             f"motional amplitude {ratio:.4f} of its phasor, {demodulated * 1e6:+.2f} uV demodulated")
    return reading


def convert_all(corner, jobs, workers=3, lead=None):
    """Conversions side by side, each its own ngspice run on one thread; jobs maps a stem to convert's arguments.

    The lead conversion, the longest, keeps its priority and the others run niced, so that on a loaded machine
    the lead, which sets the bench's time, is not slowed by its own shorter neighbours.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {stem: pool.submit(convert, corner, stem, *arguments,
                                     niceness=0 if stem == lead or lead is None else BESIDE_LEAD)
                   for stem, arguments in jobs.items()}
    return {stem: future.result() for stem, future in futures.items()}
