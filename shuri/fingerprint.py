"""Netlist fingerprints of the held trim"""

import hashlib
import re
from pathlib import Path


class FingerprintError(ValueError):
    """A netlist or trim record that can't be read, or a trim made on another circuit."""


def _digest(lines):
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def _statements(text):
    """Non-comment lines with their continuations joined and their spacing and case normalised."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s+", " ", line.split(";")[0].strip()).lower()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line:
            joined.append(line)
    return joined


def subcircuits(text):
    """Fingerprint of every .subckt block of a netlist, by name."""
    found = {}
    name, body = None, []
    for statement in _statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if name is not None:
                raise FingerprintError(f"subcircuit {words[1]} starts inside {name}")
            name, body = words[1], [statement]
        elif words[0] == ".ends":
            if name is None:
                raise FingerprintError("an .ends outside any subcircuit")
            body.append(".ends")
            found[name] = _digest(body)
            name = None
        elif name is not None:
            body.append(statement)
    if name is not None:
        raise FingerprintError(f"subcircuit {name} has no .ends")
    if not found:
        raise FingerprintError("the netlist holds no subcircuit")
    return found


def circuit(netlist, levels):
    """Fingerprints of the cells in the netlist file and of every subcircuit of the hand-written levels."""
    prints = subcircuits(Path(netlist).read_text())
    for level in levels:
        for name, digest in subcircuits(Path(level).read_text()).items():
            if name in prints:
                raise FingerprintError(f"subcircuit {name} is defined twice")
            prints[name] = digest
    return prints


def record_lines(prints):
    """Comment lines of a trim file that record the circuit it was made on."""
    return [f"* circuit {name} {digest}" for name, digest in sorted(prints.items())]


def recorded(text):
    """The circuit that a trim file records."""
    prints = dict(re.findall(r"(?m)^\* circuit (\S+) ([0-9a-f]{16})\s*$", text))
    if not prints:
        raise FingerprintError("the trim file records no circuit, so it can't be matched to this one")
    return prints


def check(text, prints):
    """Fail unless every subcircuit of the current circuit is recorded in the trim file as it is now."""
    held = recorded(text)
    missing = sorted(set(prints) - set(held))
    changed = sorted(name for name in prints if name in held and held[name] != prints[name])
    if missing or changed:
        parts = []
        if changed:
            parts.append("changed since the trim: " + ", ".join(changed))
        if missing:
            parts.append("not in the trim's circuit: " + ", ".join(missing))
        raise FingerprintError("; ".join(parts) + " (run make trim again)")
