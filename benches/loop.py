#!/usr/bin/env python3
# Core loop margins
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
WORK = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# Open each loop at one net: the instances listed move to a new inner node, which is the
# driving side of the break for the integrator outputs and the sensing side for the
# transconductor's common-mode amplifier.
BREAKS = {
    "integrator": {
        "VOP": ("vop_amp", ["XMNOP", "XMPOP", "XCMP"], "driver"),
        "VON": ("von_amp", ["XMNON", "XMPON", "XCMN"], "driver"),
    },
    "transconductor": {
        "outp": ("sense_p", ["XMPSA"], "load"),
        "outn": ("sense_n", ["XMPSB"], "load"),
    },
}

LOOPS = [
    # name, cell, break nets, sign on the N side, EN, RST
    ("pm_deg", "integrator", ("VOP", "VON"), -1, 1, 0),
    ("cmfb_pm_deg", "integrator", ("VOP", "VON"), 1, 1, 0),
    ("gm_cm_pm_deg_en", "transconductor", ("outp", "outn"), 1, 1, 0),
    ("gm_cm_pm_deg_dump", "transconductor", ("outp", "outn"), 1, 0, 0),
]


def split_subckts(text):
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = lines
                name = None
    return blocks


def open_loop(lines, cell, nets):
    """Move the listed instances of each net to its inner node and add the injection sources."""
    out = []
    moved_count = {net: 0 for net in nets}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            base = re.sub(r"\[\d+\]$", "", words[0]).upper()
            for net in nets:
                inner, moved, _ = BREAKS[cell][net]
                if base in moved and net in words[1:]:
                    words = [words[0]] + [inner if w == net else w for w in words[1:]]
                    moved_count[net] += 1
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            for side, net in zip(("p", "n"), nets):
                inner, _, role = BREAKS[cell][net]
                load = net if role == "driver" else inner
                out.append(f"Vbrk_{side} {inner} {net} dc 0 ac {{vinj_{side}}}")
                out.append(f"Ibrk_{side} 0 {load} dc 0 ac {{iinj_{side}}}")
        out.append(line)

    # A renamed instance would leave the inner node floating and the margin meaningless.
    for net, count in moved_count.items():
        if count == 0:
            sys.exit(f"loop: no instance of {cell} moved off {net}, check the names in BREAKS")
    return out


def deck(name, cell, nets, sign, enable, reset, netlist):
    path = "xdut.xint" if cell == "integrator" else "xdut.xgm"
    inner = [BREAKS[cell][net][0] for net in nets]
    role = BREAKS[cell][nets[0]][2]
    outer = ["VOP", "VON"] if cell == "integrator" else [f"{path}.{net}" for net in nets]
    inner = [f"{path}.{net}" for net in inner]
    if role == "driver":
        a_p, a_n, b_p, b_n = inner + outer
        # Source current flows from the driving side into the load.
        iy = f"-(i(vbrk_p) + {sign}*i(vbrk_n))"
        ix = f"(1 + i(vbrk_p)) + {sign}*({sign} + i(vbrk_n))"
    else:
        b_p, b_n, a_p, a_n = inner + outer
        iy = f"(i(vbrk_p) + {sign}*i(vbrk_n))"
        ix = f"(1 - i(vbrk_p)) + {sign}*({sign} - i(vbrk_n))"
    iy = iy.replace("vbrk_", f"v.{path}.vbrk_")
    ix = ix.replace("vbrk_", f"v.{path}.vbrk_")
    level = "{vdd}"
    en_level = level if enable else "0"
    rst_level = level if reset else "0"
    return f"""* loop {name}
.include {HEADER}
.include {netlist}
.include {ROOT}/design/spice/core.spice
.param vinj_p=1 vinj_n={sign} iinj_p=0 iinj_n=0

* supply and bias
vdd VDD 0 {level}
ibgm IB_GM 0 10u
ibint IB_INT 0 10u

* input amplifier output, 2 kohm
vamp amp 0 0.55
ramp amp VA 2k

* static controls through the logic's output resistance
vchop chop_s 0 {level}
rchop chop_s CHOP 500
vchopb chopb_s 0 0
rchopb chopb_s CHOPB 500
ven en_s 0 {en_level}
ren en_s EN 500
vrst rst_s 0 {rst_level}
rrst rst_s RST 500

* start from the balanced point, the integrator has no other DC feedback
.nodeset v(VOP)={{0.375*vdd}} v(VON)={{0.375*vdd}} v(IOP)={{0.375*vdd}} v(ION)={{0.375*vdd}}
xdut VDD 0 IB_GM IB_INT VA CHOP CHOPB EN RST IOP ION VOP VON core

* discharge source and zero-cross preamplifier
cdisp IOP 0 20f
cdisn ION 0 20f
cprep VOP 0 50f
cpren VON 0 50f

* keep the integrator's DC point defined, corner near 30 kHz
rdcp VOP IOP 1meg
rdcn VON ION 1meg

.control
set num_threads=1
op
let imbalance = abs(v(VOP) - v(VON)) + abs(v(IOP) - v(ION))
echo "balance {name} $&imbalance"
ac dec 40 1e3 1e10
alterparam vinj_p=0
alterparam vinj_n=0
alterparam iinj_p=1
alterparam iinj_n={sign}
reset
ac dec 40 1e3 1e10
let va = ac1.v({a_p}) + {sign}*ac1.v({a_n})
let vb = ac1.v({b_p}) + {sign}*ac1.v({b_n})
let tv = -va/vb
let iy = {iy}
let ix = {ix}
let ti = iy/ix
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let lowgain = tdb[0]
let lowphase = tph[0]
print lowgain lowphase
meas ac fc when tdb=0 fall=1
meas ac phase_at_fc find tph at=fc
let margin = 180 + phase_at_fc
echo "result {name} fc=$&fc margin=$&margin"
.endc
.end
"""


def run(name, text):
    path = os.path.join(WORK, f"loop_{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(WORK, f"loop_{name}.log")
    with open(log, "w") as f:
        subprocess.run(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT, cwd=WORK, check=False)
    found = None
    low = None
    balance = None
    for line in open(log):
        match = re.match(rf"balance {name} (\S+)", line.strip())
        if match:
            balance = float(match.group(1))
        match = re.match(rf"result {name} fc=(\S+) margin=(\S+)", line.strip())
        if match:
            found = (float(match.group(1)), float(match.group(2)))
        match = re.match(r"lowphase\s*=\s*(\S+)", line.strip())
        if match:
            low = float(match.group(1))
    if found is None or low is None or balance is None:
        sys.exit(f"loop {name}: simulation or measure failed, see {log}")
    # An operating point with the outputs apart is a latched solution, not the loop's bias.
    if balance > 0.02:
        sys.exit(f"loop {name}: operating point not balanced ({balance:.3f} V apart), see {log}")
    # A loop whose gain starts near 180 degrees is positive feedback.
    if abs(low) > 90:
        sys.exit(f"loop {name}: low-frequency phase {low:.0f} deg, not a negative-feedback loop")
    return found


def main():
    with open(NETLIST) as f:
        text = f.read()
    blocks = split_subckts(text)
    for cell in ("integrator", "transconductor"):
        if cell not in blocks:
            sys.exit(f"loop: {cell} missing from {NETLIST}")

    margins = {}
    for name, cell, nets, sign, enable, reset in LOOPS:
        print(f"loop {name}: opening {cell} at {nets[0]} and {nets[1]}", flush=True)
        changed = dict(blocks)
        changed[cell] = open_loop(blocks[cell], cell, nets)
        netlist = os.path.join(WORK, f"cells_{name}.spice")
        with open(netlist, "w") as f:
            for lines in changed.values():
                f.write("\n".join(lines) + "\n\n")
        fc, margin = run(name, deck(name, cell, nets, sign, enable, reset, netlist))
        print(f"loop {name}: crossover {fc / 1e6:.2f} MHz", flush=True)
        margins[name] = margin

    for name, margin in margins.items():
        print(f"{name} = {margin:.2f}")
    common = [margin for name, margin in margins.items() if "cm" in name]
    print(f"cm_pm_deg = {min(common):.2f}")


if __name__ == "__main__":
    main()
