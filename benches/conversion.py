"""Oscillator runs and whole conversions on transistors"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shuri import measure  # noqa: E402
from shuri.resonator import Resonator, start_state  # noqa: E402
from shuri.waveform import read_wrdata  # noqa: E402

SPICE = ROOT / "design" / "spice"
TRIM = SPICE / "chop_trim.spice"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC_SOURCES = [ROOT / "benches" / "readout_cosim.sv", ROOT / "rtl" / "readout_ctrl.sv"]

# Bench levels
VRH = 0.84
VRL = 0.22
IREF = 10e-6
PLATE_DC = 0.5
CLOCK_PERIOD = 10e-9

# Frequency plan of the DAC, which shapes the code search
OFFSET_CODES = 540.0
PLAN_CHARGE = 2 * 10e-12 * 0.62
PLAN_LSB = 27.4e-9
PLAN_DELAY = 8e-9
SETTLE_TIME = 0.7e-6


def planned_frequency(code):
    return 1 / (PLAN_CHARGE / ((OFFSET_CODES + code) * PLAN_LSB) + PLAN_DELAY)


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]))


def held_parameters(path=TRIM):
    """The .param values of the held trim file."""
    values = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text()))
    for name in ("dly_code", "chop_delay_ns"):
        if name not in values:
            raise BenchError(f"{path} has no .param {name}")
    return {name: float(value) for name, value in values.items()}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_spice(corner, stem, deck):
    """Run one deck in the corner's folder and return its log; a failed run raises."""
    path = corner.folder / f"{stem}.sp"
    path.write_text(deck)
    log = corner.folder / f"{stem}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{stem}: ngspice exited {result.returncode}; see {log}")
    for pattern in (r"(?im)^.*timestep too small.*$", r"(?im)^\s*error[: ].*$", r"(?im)^.*simulation\(s\) aborted.*$"):
        found = re.search(pattern, text)
        if found:
            raise BenchError(f"{stem}: '{found[0].strip()}'; see {log}")
    return text


def printed(text, name, stem):
    found = re.findall(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise BenchError(f"{stem}: ngspice printed no {name}")
    return float(found[-1])


def bits(value, width):
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def therm_names():
    return [f"therm{index}" for index in range(62, -1, -1)]


def code_nodes(prefix=""):
    return [prefix + name for name in therm_names()] + [f"{prefix}bin{index}" for index in range(3, -1, -1)]


def ports(names, per_line=12):
    return "\n".join("+ " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line))


def supply_lines(corner):
    return [
        "* supply, reference current and window levels",
        f"vsupply vsup 0 {corner.vdd}",
        "rsupply vsup vdd 0.5",
        "csupply vdd 0 100n",
        f"iref vdd iref {IREF}",
        f"vrh_source vrh_s 0 {VRH}",
        "rvrh vrh_s vrh 1k",
        "cvrh vrh 0 100n",
        f"vrl_source vrl_s 0 {VRL}",
        "rvrl vrl_s vrl 1k",
        "cvrl vrl 0 100n",
    ]


def delay_lines(corner, dly_code):
    lines = ["* held CHOP delay code"]
    for index, level in zip(range(3, -1, -1), bits(int(dly_code), 4)):
        lines.append(f"vdly{index} dly{index} 0 {corner.vdd * level}")
    return lines


def resonator_lines(resonator, state=None, inphase_ua=0.0, vret="vret"):
    """Plates, CP, the motional branch and RREAD's return, with the steady state held at t = 0."""
    lines = [
        "* plates and resonator",
        "cplate_a vsw pa 15p",
        f"cpara pa pb {resonator.cp:.6g}",
        "cplate_b pb vin 15p",
        "* leakage that gives the floating plates a DC level",
        f"rleak_a pa {vret} 10G",
        f"rleak_b pb {vret} 10G",
    ]
    if resonator.rm is not None:
        lines += [
            f"rmotional pa pm {resonator.rm:.6g}",
            f"lmotional pm pn {resonator.lm:.6g}",
            f"cmotional pn pb {resonator.cm:.6g}",
        ]
        if state is not None:
            # Carry the motional current through the operating point, then release it in 1 ps.
            lines.append(f"imotional pn pb pwl(0 {state.inductor_current:.6e} 1p 0)")
    if inphase_ua:
        lines.append(f"binphase {vret} vin i={inphase_ua * 1e-6:.6e}*tanh((v(vsw)-v(vmid_bench))/0.004)")
    return lines


def oscillator_deck(corner, code, dly_code, resonator, stop):
    """The oscillator alone at one code, with its bias and the loaded plates."""
    lines = [f"* oscillator at code {code}, {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {SPICE / 'oscillator.spice'}",
             ".option method=gear reltol=1e-4 rshunt=1e12",
             *supply_lines(corner),
             "* bias, unused outputs returned to the supply",
             "xbias vdd 0 iref ib_osc vdd vdd vdd vdd bias"]
    units = code >> 4
    for index, name in zip(range(62, -1, -1), therm_names()):
        lines.append(f"v{name} {name} 0 {corner.vdd if index < units else 0}")
    for index, level in zip(range(3, -1, -1), bits(code & 15, 4)):
        lines.append(f"vbin{index} bin{index} 0 {corner.vdd * level}")
    lines += delay_lines(corner, dly_code)
    lines += ["* oscillator", "xosc vdd 0 ib_osc vrh vrl", ports(code_nodes()),
              "+ dly3 dly2 dly1 dly0 vsw chop chopb oscillator",
              "cchop chop 0 100f", "cchopb chopb 0 100f"]
    lines += resonator_lines(resonator)
    lines += ["* read resistor and its return", "xrread vin vret 0 rsil w=2u l=28u m=1 b=0", "cret vret 0 1u",
              "vret_source vret_s 0 0.45", "rret vret_s vret 100"]
    lines += oscillator_start(0.5 * (VRH + VRL), True, corner.vdd)
    lines += [".control", "set num_threads=1", f"tran 1n {stop:.4g}", "wrdata oscillator.txt v(vsw) v(vin,vret)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Swing:
    frequency: float
    peak: float
    trough: float

    @property
    def amplitude(self):
        return 0.5 * (self.peak - self.trough)

    @property
    def middle(self):
        return 0.5 * (self.peak + self.trough)


def oscillator_swing(corner, code, dly_code, resonator=Resonator(), cycles=4):
    """Frequency and swing of VSW at one code, over the last cycles periods of a run from power-up."""
    stem = f"oscillator_{code}"
    stop = SETTLE_TIME + 1.3 * (cycles + 1) / planned_frequency(code)
    run_spice(corner, stem, oscillator_deck(corner, code, dly_code, resonator, stop))
    time, (vsw, _) = read_wrdata(corner.folder / "oscillator.txt", 2)
    (corner.folder / "oscillator.txt").rename(corner.folder / f"{stem}.txt")
    settled = time > SETTLE_TIME
    level = 0.5 * (vsw[settled].max() + vsw[settled].min())
    period = measure.period(time[settled], vsw[settled], level, cycles=cycles - 1)
    swing = Swing(1 / period, float(vsw[settled].max()), float(vsw[settled].min()))
    progress(f"{corner.name}: code {code} runs at {swing.frequency / 1e6:.5f} MHz, VSW {swing.trough:.3f} to {swing.peak:.3f} V")
    return swing


def find_codes(corner, dly_code, targets, resonator=Resonator()):
    """The code nearest each target frequency, with the swing measured at that code.

    Two runs fit T = a / (code + OFFSET_CODES) + b, which the frequency plan of the DAC gives; then the
    nearest code is checked and moved by one where its neighbour lies nearer.
    """
    low, high = 384, 1000
    first, second = oscillator_swing(corner, low, dly_code, resonator), oscillator_swing(corner, high, dly_code, resonator)
    slope = (1 / first.frequency - 1 / second.frequency) / (1 / (low + OFFSET_CODES) - 1 / (high + OFFSET_CODES))
    offset = 1 / first.frequency - slope / (low + OFFSET_CODES)
    found = {}
    for target in targets:
        if 1 / target <= offset:
            raise BenchError(f"{corner.name}: {target / 1e6:.4f} MHz lies above the oscillator's reach")
        code = round(slope / (1 / target - offset) - OFFSET_CODES)
        if not 0 <= code <= 1023:
            raise BenchError(f"{corner.name}: {target / 1e6:.4f} MHz needs code {code}, outside 0 to 1023")
        swing = oscillator_swing(corner, code, dly_code, resonator)
        neighbour = code + (1 if swing.frequency < target else -1)
        if 0 <= neighbour <= 1023:
            other = oscillator_swing(corner, neighbour, dly_code, resonator)
            if abs(other.frequency - target) < abs(swing.frequency - target):
                code, swing = neighbour, other
        found[target] = (code, swing)
    return found


def logic_lines(corner, code, settle=0):
    """Bench inputs of the logic, its co-simulation, and its outputs with real drivers."""
    vdd = corner.vdd
    lines = ["* logic inputs from the bench",
             f"vclock clk_s 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)",
             "rclock clk_s clk 50",
             f"vreset rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
             f"vstart start 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)"]
    for index, level in zip(range(9, -1, -1), bits(code, 10)):
        lines.append(f"vcode{index} code{index} 0 {vdd * level}")
    for index, level in zip(range(9, -1, -1), bits(settle, 10)):
        lines.append(f"vsettle{index} settle{index} 0 {vdd * level}")
    inputs = ["clk", "rst_n", "start"] + [f"code{i}" for i in range(9, -1, -1)] + [f"settle{i}" for i in range(9, -1, -1)] + ["chop", "zc"]
    therm_low = [f"therm{i}" for i in range(31, -1, -1)]
    therm_high = [f"therm{i}" for i in range(62, 31, -1)]
    controls = ["en_d", "rst_d", "dis_d", "pol_d"]
    results = [f"bin{i}" for i in range(3, -1, -1)] + [f"result{i}" for i in range(10, -1, -1)] + ["sign", "ovf", "ready"]
    outputs = therm_low + therm_high + controls + results
    vvp = corner.folder / "readout.vvp"
    lines += [
        "* readout_ctrl in Icarus",
        f"alogic_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] null logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        f"alogic_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "* output drivers of the switch controls",
    ]
    for name in ("en", "rst", "dis", "pol"):
        lines.append(f"xdrive_{name} {name}_d {name} vdd 0 sg13g2_buf_2")
    return lines


def compile_logic(corner):
    vvp = corner.folder / "readout.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, LOGIC_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError("iverilog failed on the logic: " + result.stderr.strip())


def conversion_deck(corner, code, dly_code, swing, resonator, inphase_ua=0.0, record=None, limit=40e-6):
    """One conversion of the whole readout, started from the resonator's steady state at the code's frequency."""
    vdd = corner.vdd
    state = start_state(resonator, swing.frequency, swing.amplitude) if resonator.rm is not None else \
        start_state(Resonator(rm=1e12, cp=resonator.cp), swing.frequency, swing.amplitude)
    vsw = swing.middle + state.vsw
    lines = [f"* conversion at code {code}, {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {STDCELL}",
             *(f".include {SPICE / name}" for name in ("oscillator.spice", "core.spice", "shuri.spice")),
             ".option method=gear reltol=1e-4 rshunt=1e12",
             *supply_lines(corner), *delay_lines(corner, dly_code), *logic_lines(corner, code),
             "* readout",
             "xshuri vdd 0 iref vrh vrl vsw vin vret clk en rst dis pol",
             ports(code_nodes()),
             "+ dly3 dly2 dly1 dly0 chop zc shuri",
             "cret vret 0 1u",
             *resonator_lines(resonator, state if resonator.rm is not None else None, inphase_ua)]
    if inphase_ua:
        lines.append(f"vmid_source vmid_bench 0 {swing.middle:.6f}")
    lines += oscillator_start(vsw, state.rising, vdd, "xshuri.xosc")
    lines += [f".ic v(xshuri.xdis.do_q)=0 v(xshuri.xdis.do_q_b)={vdd}"]
    lines += [f".ic v(pa)={PLATE_DC + state.node_a:.6f} v(pb)={PLATE_DC + state.node_b:.6f}"]
    lines += [".control", "set num_threads=1", f"stop when v(ready) > {vdd / 2}", f"tran 1n {limit:.4g}",
              f"meas tran ready_s when v(ready)={vdd / 2} rise=1",
              "meas tran supply_a avg i(vsupply) from=0.1u"]
    for name in ["sign", "ovf"] + [f"result{i}" for i in range(11)]:
        lines.append(f"meas tran {name}_v find v({name}) when v(ready)={vdd / 2} rise=1")
    if record:
        lines.append(f"wrdata {record} v(vsw) v(vin,vret) v(chop) v(en)")
    lines += ["print ready_s supply_a " + " ".join(f"{name}_v" for name in ["sign", "ovf"] + [f"result{i}" for i in range(11)]),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def virtual_ground():
    """Level of the VSW amplifier's input, a quarter of the way from VRL to VRH."""
    return VRL + 0.25 * (VRH - VRL)


def oscillator_start(vsw, rising, vdd, path="xosc"):
    """Initial conditions that put the oscillator at VSW on the given slope, with C_T charged to match.

    The latch's inner node qi is low while VSW rises.
    """
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [f".ic v(vsw)={vsw:.6f} v({path}.vg)={virtual_ground():.6f}",
            f".ic v({path}.xlatch.qi)={low} v({path}.xlatch.qbi)={high}"]


@dataclass(frozen=True)
class Reading:
    code: int
    signed: int
    overflow: bool
    ready: float
    power_mw: float


def convert(corner, stem, code, dly_code, swing, resonator, inphase_ua=0.0, record=None):
    text = run_spice(corner, stem, conversion_deck(corner, code, dly_code, swing, resonator, inphase_ua, record))
    level = corner.vdd / 2
    result = sum(int(printed(text, f"result{index}_v", stem) > level) << index for index in range(11))
    sign = int(printed(text, "sign_v", stem) > level)
    overflow = printed(text, "ovf_v", stem) > level
    ready = printed(text, "ready_s", stem)
    power = -printed(text, "supply_a", stem) * corner.vdd * 1e3
    signed = measure.signed_code(result, sign)
    progress(f"{corner.name}: {stem} at code {code} reads {signed}{' (overflow)' if overflow else ''}, ready at {ready * 1e6:.2f} us, {power:.3f} mW")
    return Reading(code, signed, overflow, ready, power)


def window_amplitudes(path, vdd):
    """Quadrature and in-phase square amplitudes across RREAD over the whole periods of the window.

    The quadrature reference is the sign of VSW's slope and the in-phase one VSW above its mid-level, so a
    record with both squares gives each its own amplitude.
    """
    time, (vsw, across, _, enable) = read_wrdata(path, 4)
    inside = enable > vdd / 2
    if inside.sum() < 10:
        raise BenchError(f"{path}: EN was never high, so the window was not recorded")
    time, vsw, across = time[inside], vsw[inside], across[inside]
    middle = 0.5 * (vsw.max() + vsw.min())
    rising = measure.crossings(time, vsw, middle, "rise")
    if rising.size < 3:
        raise BenchError(f"{path}: fewer than two whole periods inside the window")
    whole = (time >= rising[0]) & (time <= rising[-1])
    time, vsw, across = time[whole], vsw[whole], across[whole]
    slope = np.gradient(vsw, time)
    quadrature = measure.demodulated_amplitude(time, across, slope)
    in_phase = measure.demodulated_amplitude(time, across, vsw - middle)
    return quadrature, in_phase


def feedthrough_amplitude(corner, code, dly_code, cp):
    """The CP square across RREAD in the oscillator-alone run at one code."""
    oscillator_swing(corner, code, dly_code, Resonator(cp=cp))
    time, (vsw, across) = read_wrdata(corner.folder / f"oscillator_{code}.txt", 2)
    settled = time > time[-1] / 2
    time, vsw, across = time[settled], vsw[settled], across[settled]
    middle = 0.5 * (vsw.max() + vsw.min())
    rising = measure.crossings(time, vsw, middle, "rise")
    whole = (time >= rising[0]) & (time <= rising[-1])
    return measure.demodulated_amplitude(time[whole], across[whole], np.gradient(vsw[whole], time[whole]))
