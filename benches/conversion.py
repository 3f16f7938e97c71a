"""Oscillator runs and whole conversions on transistors"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

# Frequency plan of the DAC at typical, which shapes the code search
PLAN_OFFSET = 13.1e-6
PLAN_LSB = 32.9e-9
PLAN_CHARGE = 1.142e-11
PLAN_TURNS = 49.5e-9
SETTLE_TIME = 0.3e-6

# ngspice's default relative tolerance for conversions, where 1e-4 took 1.7 times the time points. The
# oscillator alone keeps 1e-4, without which its mid comparator's edge stopped the run.
OPTIONS = ".option method=gear reltol=1e-3 rshunt=1e9 itl1=500 itl2=500"
OSCILLATOR_OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e9 itl1=500 itl2=500"
START_PHASE = math.pi / 4


def planned_frequency(code):
    return 1 / (PLAN_CHARGE / (PLAN_OFFSET + code * PLAN_LSB) + PLAN_TURNS)


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


def require_corner(corner, bench):
    """Refuse to convert unless SHURI_CORNERS=all asks for it.

    One conversion of the whole readout costs about 35 CPU minutes, so CI runs none, and the make targets
    `readout` and `corners` run them with their results recorded.
    """
    if os.environ.get("SHURI_CORNERS") != "all":
        raise BenchError(f"not run at {corner.name}: a conversion costs about 35 CPU minutes, so CI leaves {bench} "
                         "to `make corners`")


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
    # The Icarus shim reports each time step that ngspice rejects after the logic has moved on; the logic then
    # sees that input a few picoseconds late. Count these, and treat every other error as a failure.
    reversals = len(re.findall(r"(?im)^error: time reversal .* in icarus shim vpi!$", text))
    if reversals:
        progress(f"{stem}: {reversals} time reversals in the Icarus shim")
    checked = re.sub(r"(?im)^error: time reversal .* in icarus shim vpi!$", "", text)
    for pattern in (r"(?im)^.*timestep too small.*$", r"(?im)^\s*error[: ].*$", r"(?im)^.*simulation\(s\) aborted.*$"):
        found = re.search(pattern, checked)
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
            f"vinductor pm pl pwl(0 {state.inductor_voltage if state else 0:.6e} 1p 0)",
            f"lmotional pl pn {resonator.lm:.6g}",
            f"cmotional pn pb {resonator.cm:.6g}",
        ]
        if state is not None:
            # Hold the inductor's current and voltage through the operating point, then release both in 1 ps.
            lines.append(f"imotional pn pb pwl(0 {state.inductor_current:.6e} 1p 0)")
    if inphase_ua:
        lines.append(f"binphase {vret} vin i={inphase_ua * 1e-6:.6e}*tanh((v(vsw)-v(vmid_bench))/0.004)")
    return lines


def oscillator_deck(corner, code, dly_code, resonator, stop, vsw=None, rising=True, raw=None):
    """The oscillator alone at one code, with its bias and the loaded plates."""
    lines = [f"* oscillator at code {code}, {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {SPICE / 'oscillator.spice'}",
             OSCILLATOR_OPTIONS,
             *supply_lines(corner),
             "* bias, unused outputs loaded by resistors to the supply",
             "xbias vdd 0 iref ib_osc ib_amp ib_gm ib_int ib_dis bias",
             *(f"r{name} {name} vdd 20k" for name in ("ib_amp", "ib_gm", "ib_int", "ib_dis"))]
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
    lines += oscillator_start(VRL + 0.75 * (VRH - VRL) if vsw is None else vsw, rising, corner.vdd)
    if raw:
        lines += first_point(raw)
    else:
        lines += [".control", "set num_threads=1", f"tran 0.5n {stop:.4g}", "wrdata oscillator.txt v(vsw) v(vin,vret)",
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


def oscillator_swing(corner, code, dly_code, resonator=Resonator(), cycles=3):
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


def planned_code(target):
    return round((PLAN_CHARGE / (1 / target - PLAN_TURNS) - PLAN_OFFSET) / PLAN_LSB)


def find_codes(corner, dly_code, targets, resonator=Resonator(), tries=5):
    """The code nearest each target frequency, with the swing measured at that code.

    Each search starts at the planned code and steps by the slope of the last two runs (the plan's slope at
    first) until the target lies within half a step of the code's frequency.
    """
    runs = {}

    def run(code):
        if not 0 <= code <= 1023:
            raise BenchError(f"{corner.name}: the search for a code left 0 to 1023 (code {code})")
        if code not in runs:
            runs[code] = oscillator_swing(corner, code, dly_code, resonator)
        return runs[code].frequency

    found = {}
    for target in targets:
        code = min(max(planned_code(target), 0), 1023)
        slope = planned_frequency(code + 1) - planned_frequency(code)
        for _ in range(tries):
            frequency = run(code)
            neighbours = sorted(runs, key=lambda other: abs(other - code))[1:2]
            if neighbours and neighbours[0] != code:
                other = neighbours[0]
                slope = (runs[other].frequency - frequency) / (other - code) or slope
            move = round((target - frequency) / slope)
            if move == 0 or code + move in runs:
                break
            code = min(max(code + move, 0), 1023)
        else:
            raise BenchError(f"{corner.name}: no code within half a step of {target / 1e6:.4f} MHz after {tries} runs")
        nearest = min(runs, key=lambda other: abs(runs[other].frequency - target))
        found[target] = (nearest, runs[nearest])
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
    controls = ["zc_clk_d", "en_d", "rst_b_d", "dis_d", "pol_d"]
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
        "xdrive_rst rst rst_b_d vdd 0 sg13g2_inv_2",
    ]
    for name in ("zc_clk", "en", "dis", "pol"):
        lines.append(f"xdrive_{name} {name} {name}_d vdd 0 sg13g2_buf_2")
    return lines


def compile_logic(corner):
    vvp = corner.folder / "readout.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, LOGIC_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError("iverilog failed on the logic: " + result.stderr.strip())


MACRO_NETS = {"ib_osc", "ib_amp", "ib_gm", "ib_int", "ib_dis", "va", "iop", "ion", "vop", "von", "chopb"}


def node_voltages(path):
    """Node voltages at the first point of an ASCII raw file, less devices' inner nodes and branches."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        first = lines.index("Values:") + 1
        values = [float(lines[first].split()[1])] + [float(line) for line in lines[first + 1:first + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable raw file ({error})") from None
    found = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and "#" not in name and "branch" not in name:
            found[name[2:-1]] = value
    return found


def first_point(raw):
    """Control lines that save the operating point with .ic applied, which a plain op would ignore."""
    return [".control", "set num_threads=1", "set filetype=ascii", "tran 1p 2p", f"write {raw}", "quit", ".endc", ".end"]


def in_macro(name):
    return f"xshuri.{name}" if name.startswith("x") or name in MACRO_NETS else name


def readout_hints(corner, prefix, code, dly_code, vsw, rising, resonator):
    """Nodesets for the whole readout from two smaller operating points.

    The whole readout's operating point does not converge from ngspice's own start, but each half does: the
    oscillator with its bias, and the rest of the readout with the switch controls as the logic leaves them
    in reset. Their node voltages are close enough to start the whole one. Their files carry the prefix of
    their conversion, because conversions run side by side in one folder.
    """
    vdd = corner.vdd
    stems = (f"{prefix}_hint_oscillator", f"{prefix}_hint_rest")
    oscillator = oscillator_deck(corner, code, dly_code, resonator, 0, vsw=vsw, rising=rising, raw=f"{stems[0]}.raw")
    rest = [f"* readout without its oscillator, {corner.name}",
            f".include {corner.header}", f".include {corner.netlist}", f".include {SPICE / 'core.spice'}",
            OPTIONS,
            *supply_lines(corner),
            "xbias vdd 0 iref ib_osc ib_amp ib_gm ib_int ib_dis bias", "rib_osc ib_osc vdd 20k",
            f"vchop chop 0 {vdd if vsw > 0.5 * (VRH + VRL) else 0}",
            f"vchopb chopb 0 {0 if vsw > 0.5 * (VRH + VRL) else vdd}",
            f"vrst rst 0 {vdd}", "ven en 0 0", "vdis dis 0 0", "vpol pol 0 0", "vclk clk 0 0",
            "xamp vdd 0 ib_amp vin vret va input_amp",
            "xcore vdd 0 ib_gm ib_int va chop chopb en rst iop ion vop von core",
            "xdis vdd 0 ib_dis clk iop ion vop von dis pol zc discharge",
            "cret vret 0 1u", "cvin vin 0 1p",
            f".ic v(xdis.do_q)=0 v(xdis.do_q_b)={vdd}",
            *operating_hints(vdd), *first_point(f"{stems[1]}.raw")]
    hints = {}
    for stem, deck in zip(stems, (oscillator, "\n".join(rest) + "\n")):
        run_spice(corner, stem, deck)
        voltages = node_voltages(corner.folder / f"{stem}.raw")
        if len(voltages) < 20:
            raise BenchError(f"{stem}: the operating point gave only {len(voltages)} node voltages")
        hints.update({in_macro(name): value for name, value in voltages.items()})
    return hints


def conversion_deck(corner, code, dly_code, swing, resonator, inphase_ua=0.0, record=None, limit=40e-6, hints=None):
    """One conversion of the whole readout, started from the resonator's steady state at the code's frequency."""
    vdd = corner.vdd
    state = start(resonator, swing)
    vsw = swing.middle + state.vsw
    lines = [f"* conversion at code {code}, {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {STDCELL}",
             *(f".include {SPICE / name}" for name in ("oscillator.spice", "core.spice", "shuri.spice")),
             OPTIONS,
             *supply_lines(corner), *delay_lines(corner, dly_code), *logic_lines(corner, code),
             "* readout",
             "xshuri vdd 0 iref vrh vrl vsw vin vret zc_clk en rst dis pol",
             ports(code_nodes()),
             "+ dly3 dly2 dly1 dly0 chop zc shuri",
             "cret vret 0 1u",
             *resonator_lines(resonator, state if resonator.rm is not None else None, inphase_ua)]
    if inphase_ua:
        lines.append(f"vmid_source vmid_bench 0 {swing.middle:.6f}")
    lines += oscillator_start(vsw, state.rising, vdd, "xshuri.xosc")
    lines += [f".ic v(xshuri.xdis.do_q)=0 v(xshuri.xdis.do_q_b)={vdd}"]
    for name, value in sorted((hints or {}).items()):
        lines.append(f".nodeset v({name})={value:.6g}")
    lines += [f".ic v(pa)={PLATE_DC + state.node_a:.6f} v(pb)={PLATE_DC + state.node_b:.6f}"]
    lines += [".control", "set num_threads=1", f"stop when v(ready) > {vdd / 2}", f"tran 0.5n {limit:.4g}",
              f"meas tran ready_s when v(ready)={vdd / 2} rise=1",
              "meas tran supply_a avg i(vsupply) from=0.1u"]
    for name in ["sign", "ovf"] + [f"result{i}" for i in range(11)]:
        lines.append(f"meas tran {name}_v find v({name}) when v(ready)={vdd / 2} rise=1")
    if record:
        lines.append(f"wrdata {record} v(vsw) v(vin,vret) v(chop) v(en)")
    lines += ["print ready_s supply_a " + " ".join(f"{name}_v" for name in ["sign", "ovf"] + [f"result{i}" for i in range(11)]),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_hints(vdd, path=""):
    """Nodesets near the blocks' own operating points, which the whole readout's operating point needs."""
    return [f".nodeset v({path}xosc.vbn)=0.47 v({path}xosc.idac)=0.64 v({path}xosc.xdac.ref)=0.41",
            f".nodeset v({path}xcore.xgm.gp)={0.24 * vdd:.4f} v({path}xcore.xgm.gn)={0.24 * vdd:.4f}",
            f".nodeset v({path}xcore.xgm.vgb)={0.24 * vdd:.4f} v({path}iop)={0.373 * vdd:.4f} v({path}ion)={0.373 * vdd:.4f}",
            f".nodeset v({path}vop)={0.373 * vdd:.4f} v({path}von)={0.373 * vdd:.4f} v(vret)=0.3"]


def virtual_ground():
    """Level of the VSW amplifier's input, a quarter of the way from VRL to VRH."""
    return VRL + 0.25 * (VRH - VRL)


def oscillator_start(vsw, rising, vdd, path="xosc"):
    """Initial conditions that put the oscillator at VSW on the given slope, with C_T charged to match.

    The latch's inner node qi is low while VSW rises.
    """
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [f".ic v(vsw)={vsw:.6f} v({path}.vg)={virtual_ground():.6f} v({path}.xamp.o1)=0.45",
            f".ic v({path}.xlatch.qi)={low} v({path}.xlatch.qbi)={high}"]


def convert_all(corner, jobs, workers=3):
    """Several conversions side by side, each its own ngspice run on one thread; jobs maps a stem to convert's arguments."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {stem: pool.submit(convert, corner, stem, *arguments) for stem, arguments in jobs.items()}
    return {stem: future.result() for stem, future in futures.items()}


@dataclass(frozen=True)
class Reading:
    code: int
    signed: int
    overflow: bool
    ready: float
    power_mw: float


def start(resonator, swing):
    """The network's steady state with VSW halfway up from its middle on the rising slope.

    That point lies well away from every comparator's threshold, so the operating point has no comparator in
    its high-gain region.
    """
    network = resonator if resonator.rm is not None else Resonator(rm=1e12, cp=resonator.cp)
    return start_state(network, swing.frequency, swing.amplitude, phase=START_PHASE)


def convert(corner, stem, code, dly_code, swing, resonator, inphase_ua=0.0, record=None):
    state = start(resonator, swing)
    hints = readout_hints(corner, stem, code, dly_code, swing.middle + state.vsw, state.rising, resonator)
    text = run_spice(corner, stem, conversion_deck(corner, code, dly_code, swing, resonator, inphase_ua, record,
                                                   hints=hints))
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
