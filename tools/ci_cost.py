#!/usr/bin/env python3
# Cost of a sign-off run in transistor-iterations

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSISTORS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
USAGE = {
    "iterations": re.compile(r"(?m)^Transient iterations\s*=\s*(\d+)\s*$"),
    "analysis": re.compile(r"(?m)^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$"),
}


class CostError(RuntimeError):
    """A run folder that can't be read or counted."""


def statements(path, kit, seen=None):
    """Lines of a deck with continuations joined and its .include files read in, the kit's model files left out."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CostError(f"can't read {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    expanded, control = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if control or keyword == ".control":
            control = keyword != ".endc"
            continue
        if keyword == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            target = Path(name) if os.path.isabs(name) else path.parent / name
            # Read the kit's standard cells, but not its device models.
            if str(target).startswith(str(kit)) and "models" in target.parts:
                continue
            expanded += statements(target, kit, seen)
        else:
            expanded.append(line)
    return expanded


def count_transistors(deck, kit):
    """MOS transistors that a deck simulates, counted through its subcircuits."""
    definitions, top, current = {}, [], None
    for line in statements(deck, kit):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = definitions.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current).append(words)

    def model(words):
        names = [word for word in words[1:] if "=" not in word]
        return names[-1].lower() if names else ""

    cache = {}

    def inside(name, depth=0):
        if depth > 50:
            raise CostError(f"subcircuit {name} nests more than 50 deep")
        if name not in cache:
            cache[name] = sum(instance(words, depth + 1) for words in definitions[name])
        return cache[name]

    def instance(words, depth):
        name = model(words)
        multiple = 1
        for word in words:
            if word.lower().startswith("m="):
                multiple = int(float(word.split("=", 1)[1]))
        if TRANSISTORS.match(name):
            return multiple
        if name in definitions:
            return multiple * inside(name, depth)
        return 0

    return sum(instance(words, 0) for words in top)


def last(pattern, text):
    found = pattern.findall(text)
    return float(found[-1]) if found else None


# A deck that resets the circuit between analyses restarts ngspice's running counts, so it echoes this line
# before each reset, and the counts before it are added to those after.
RESTART = re.compile(r"(?m)^counts restart\s*$")


def summed(pattern, text):
    """The last report of a running count in each part of a log between restarts, summed."""
    found = [last(pattern, part) for part in RESTART.split(text)]
    found = [value for value in found if value is not None]
    return sum(found) if found else None


def bench_costs(spec, kit):
    """Iterations, transistor-iterations and ngspice analysis time of every bench under a spec folder."""
    costs = defaultdict(lambda: {"runs": 0, "iterations": 0, "transistor_iterations": 0, "analysis": 0.0,
                                 "transistors": set()})
    for log in sorted(Path(spec).rglob("*.log")):
        text = log.read_text(errors="replace")
        iterations = summed(USAGE["iterations"], text)
        if iterations is None:
            continue
        deck = log.with_suffix(".sp")
        if not deck.exists():
            raise CostError(f"{log} reports iterations but has no deck {deck.name} beside it")
        transistors = count_transistors(deck, kit)
        bench = log.relative_to(spec).parts[0]
        entry = costs[bench]
        entry["runs"] += 1
        entry["iterations"] += int(iterations)
        entry["transistor_iterations"] += int(iterations) * transistors
        entry["analysis"] += summed(USAGE["analysis"], text) or 0.0
        entry["transistors"].add(transistors)
    return costs


def main():
    parser = argparse.ArgumentParser(description="Transient iterations and transistor-iterations of each bench")
    parser.add_argument("spec", nargs="?", default="build/signoff/shuri/spec", help="the sign-off run's spec folder")
    arguments = parser.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    spec = Path(arguments.spec)
    if not spec.is_dir():
        sys.exit(f"ci_cost: no folder {spec}")
    print(f"reading the ngspice logs under {spec}", file=sys.stderr)
    costs = bench_costs(spec, kit)
    if not costs:
        sys.exit(f"ci_cost: no log under {spec} reports transient iterations")

    # Print the table, largest first
    total = sum(entry["transistor_iterations"] for entry in costs.values())
    print("| Bench | Runs | Transient iterations | Transistors | Transistor-iterations (millions) | ngspice analysis time (minutes, summed over runs) |")
    print("|---|---|---|---|---|---|")
    for bench, entry in sorted(costs.items(), key=lambda item: -item[1]["transistor_iterations"]):
        sizes = sorted(entry["transistors"])
        size = str(sizes[0]) if len(sizes) == 1 else f"{sizes[0]} to {sizes[-1]}"
        print(f"| {bench} | {entry['runs']} | {entry['iterations']:,} | {size} | "
              f"{entry['transistor_iterations'] / 1e6:,.1f} | {entry['analysis'] / 60:.1f} |")
    iterations = sum(entry["iterations"] for entry in costs.values())
    analysis = sum(entry["analysis"] for entry in costs.values())
    print(f"| all | {sum(entry['runs'] for entry in costs.values())} | {iterations:,} | | {total / 1e6:,.1f} | "
          f"{analysis / 60:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        sys.exit(f"ci_cost: {error}")
