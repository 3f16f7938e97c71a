#!/usr/bin/env python3
"""DCO frequency over all codes."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from shuri.measure import frequency_steps  # noqa: E402

CODES = 1024
TRANSIENT_CODES = [0, 170, 341, 512, 682, 853, 1023]
CT_MAX = 11.5e-12
SWING = 0.7

header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])

THERM = " ".join(f"THERM[{k}]" for k in range(62, -1, -1))
BIN = " ".join(f"BIN[{k}]" for k in range(3, -1, -1))
DLY = " ".join(f"DLY[{k}]" for k in range(3, -1, -1))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

REFERENCES = """ib ibias 0 10u
rib ibias 0 100meg
vrh vrh_src 0 0.84
rrh vrh_src vrh 1k
crh vrh 0 100n
vrl vrl_src 0 0.22
rrl vrl_src vrl 1k
crl vrl 0 100n
"""


def bits(code):
    therm = [vdd if k < code // 16 else 0.0 for k in range(62, -1, -1)]
    binary = [vdd if (code >> b) & 1 else 0.0 for b in range(3, -1, -1)]
    return therm + binary


def code_sources(code):
    names = [f"THERM[{k}]" for k in range(62, -1, -1)] + [f"BIN[{b}]" for b in range(3, -1, -1)]
    return "\n".join(f"vb{i} {name} 0 {level}" for i, (name, level) in enumerate(zip(names, bits(code))))


def run(deck_name, text):
    path = workdir / deck_name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, capture_output=True, text=True)
    (workdir / (deck_name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|timestep too small", result.stdout + result.stderr, re.M | re.I):
        sys.exit(f"dco: simulation {deck_name} failed, see {deck_name}.log")
    return result.stdout


def dac_currents():
    # step the code as one DC sweep, with the bits decoded by behavioural sources in the bench
    decode = []
    for k in range(62, -1, -1):
        decode.append(f"bth{k} THERM[{k}] 0 V = v(code) > {16 * k + 15.5} ? {vdd} : 0")
    for b in range(3, -1, -1):
        decode.append(f"bbin{b} BIN[{b}] 0 V = {vdd} * (floor(v(code) / {2 ** b} + 1e-3) - 2 * floor(v(code) / {2 ** (b + 1)} + 1e-3))")
    deck = "\n".join(["DCO DAC current for every code", f".include {header}", f".include {netlist}",
                      ".option itl1=500 itl2=500", f"vdd vdd 0 {vdd}", REFERENCES, "vcode code 0 0", *decode,
                      f"xdac vdd 0 ibias {THERM} {BIN} out dco_dac",
                      "vmeas idac out 0",
                      "xramp vdd 0 idac q qb vg vsw osc_ramp", "vq q 0 0", f"vqb qb 0 {vdd}",
                      "vg vg 0 0.375", "vsw vsw 0 0.53",
                      ".control", f"dc vcode 0 {CODES - 1} 1", "wrdata dac.txt i(vmeas)", ".endc", ".end"]) + "\n"
    run("dac.sp", deck)
    data = np.loadtxt(workdir / "dac.txt")
    if data.shape[0] != CODES or np.any(np.abs(data[:, 0] - np.arange(CODES)) > 1e-6):
        sys.exit(f"dco: DAC sweep returned {data.shape[0]} of {CODES} codes")
    return data[:, 1]


def period(code, current):
    charge_time = 2 * CT_MAX * SWING / current + 40e-9
    tstop = 0.3 * CT_MAX / current + 1.3 * charge_time
    deck = f"""DCO period at code {code}
.include {header}
.include {netlist}
.include {ROOT}/design/spice/oscillator.spice
.include {ROOT}/benches/resonator_load.spice
.option method=gear reltol=1e-4 itl1=500 itl2=500 rshunt=1e9
vdd vdd 0 {vdd}
{REFERENCES}
{code_sources(code)}
vd3 DLY[3] 0 0
vd2 DLY[2] 0 0
vd1 DLY[1] 0 0
vd0 DLY[0] 0 0
xosc vdd 0 ibias vrh vrl {THERM} {BIN} {DLY} vsw chop chopb oscillator
xload vsw resonator_load
cchop chop 0 100f
cchopb chopb 0 100f
.ic v(vsw)=0.3 v(xosc.vg)=0.375 v(xosc.xamp.o1)=0.45 v(xosc.xlatch.qi)=0 v(xosc.xlatch.qbi)={vdd}
.control
save v(vsw)
tran 0.5n {tstop:.4g}
meas tran t_first when v(vsw)=0.53 rise=1
meas tran t_second when v(vsw)=0.53 rise=2
let period_ns = (t_second - t_first)*1e9
print period_ns
.endc
.end
"""
    out = run(f"period_{code}.sp", deck)
    match = re.search(r"^period_ns = (\S+)", out, re.M)
    if not match:
        sys.exit(f"dco: no period at code {code}")
    return float(match.group(1)) * 1e-9


currents = dac_currents()
print(f"DAC current {currents[0] * 1e6:.3f} uA at code 0, {currents[-1] * 1e6:.3f} uA at code 1023", flush=True)
if np.any(np.diff(currents) <= 0):
    print("DAC current is not monotonic", flush=True)

periods = []
for code in TRANSIENT_CODES:
    periods.append(period(code, currents[code]))
    print(f"code {code}: {currents[code] * 1e6:.3f} uA, {1e-6 / periods[-1]:.4f} MHz", flush=True)

# fit T = a / I + b over the transient points
fit_x = 1 / currents[TRANSIENT_CODES]
a, b = np.polyfit(fit_x, np.array(periods), 1)
residual = np.array(periods) - (a * fit_x + b)
print(f"fit a = {a:.4g} s A, b = {b * 1e9:.3f} ns, worst residual {np.max(np.abs(residual)) * 1e12:.1f} ps", flush=True)

frequency = 1 / (a / currents + b)
step_min, step_max = frequency_steps(frequency)
# the end codes are among the transient points, so their frequencies are taken as simulated
print(f"f_low_mhz = {1e-6 / periods[0]:.5f}")
print(f"f_high_mhz = {1e-6 / periods[-1]:.5f}")
print(f"step_min_khz = {step_min / 1e3:.4f}")
print(f"step_max_khz = {step_max / 1e3:.4f}")
