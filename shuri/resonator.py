"""Bench resonator behind its coupling plates"""

import cmath
import math
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Resonator:
    """Butterworth-Van Dyke resonator: motional RM, LM, CM in parallel with the feedthrough CP."""

    rm: float = 750e3
    q: float = 362.0
    f0: float = 2.89e6
    cp: float = 1e-12

    @property
    def lm(self):
        return self.q * self.rm / (2 * math.pi * self.f0)

    @property
    def cm(self):
        return 1 / (2 * math.pi * self.f0 * self.q * self.rm)

    @property
    def time_constant(self):
        """Envelope time constant 2 Q / omega0."""
        return 2 * self.q / (2 * math.pi * self.f0)


@dataclass(frozen=True)
class Coupling:
    """The two coupling plates and the read resistor that return the resonator's current."""

    plate: float = 15e-12
    rread: float = 100.0


def triangle_harmonics(amplitude, count=25):
    """Sine-series coefficients (order, peak) of a triangle of the given peak that rises through 0 at t = 0."""
    terms = []
    for index in range(count):
        order = 2 * index + 1
        terms.append((order, 8 * amplitude / (math.pi ** 2 * order ** 2) * (-1) ** index))
    return terms


def branch_phasors(resonator, coupling, frequency, drive):
    """Complex amplitudes of the network's currents and node voltages for one sine drive on VSW.

    A quantity x(t) is Im(X exp(j omega t)) for a drive of Im(drive exp(j omega t)).
    """
    omega = 2 * math.pi * frequency
    z_plate = 1 / (1j * omega * coupling.plate)
    z_cp = 1 / (1j * omega * resonator.cp)
    z_motional = resonator.rm + 1j * omega * resonator.lm + 1 / (1j * omega * resonator.cm)
    z_resonator = z_cp * z_motional / (z_cp + z_motional)
    current = drive / (2 * z_plate + z_resonator + coupling.rread)
    node_a = drive - current * z_plate
    node_b = node_a - current * z_resonator
    motional = current * z_cp / (z_cp + z_motional)
    return {
        "current": current,
        "motional": motional,
        "inductor_voltage": motional * 1j * omega * resonator.lm,
        "cm_voltage": motional / (1j * omega * resonator.cm),
        "node_a": node_a,
        "node_b": node_b,
        "vin": current * coupling.rread,
    }


@dataclass(frozen=True)
class StartState:
    """Network state at the instant the bench starts, and the triangle's phase there."""

    phase: float
    vsw: float
    rising: bool
    inductor_current: float
    inductor_voltage: float
    cm_voltage: float
    node_a: float
    node_b: float
    vin: float


def triangle_value(phase, amplitude):
    """Triangle of the given peak at phase (rad), rising through 0 at phase 0."""
    share = (phase / (2 * math.pi) + 0.25) % 1.0
    return amplitude * (4 * share - 1 if share < 0.5 else 3 - 4 * share)


def start_state(resonator, frequency, amplitude, coupling=Coupling(), count=25, phase=None):
    """Steady state at the triangle's phase (rad, 0 where it rises through its middle).

    Without a phase, the instant where the motional current peaks is taken, where the inductor's voltage is
    zero.
    """
    terms = triangle_harmonics(amplitude, count)
    if phase is None:
        fundamental = branch_phasors(resonator, coupling, frequency, terms[0][1])
        phase = (math.pi / 2 - cmath.phase(fundamental["motional"])) % (2 * math.pi)

    # Sine terms Im(b exp(j n (wt + phase))) are Re(-j b exp(j n phase) exp(j n wt)).
    harmonics = [0j] * terms[-1][0]
    for order, peak in terms:
        harmonics[order - 1] = -1j * peak * cmath.exp(1j * order * phase)
    state = periodic_start_state(resonator, frequency, harmonics, coupling)
    share = (phase / (2 * math.pi) + 0.25) % 1.0
    return replace(state, phase=phase, vsw=triangle_value(phase, amplitude), rising=share < 0.5)


def periodic_start_state(resonator, frequency, harmonics, coupling=Coupling()):
    """Steady state at t = 0 for a periodic VSW of mean + sum Re(c_n exp(j n omega t)), c_n = harmonics[n - 1].

    VSW's shape comes from a simulation, so the start state follows the turns and the phase of its fundamental
    instead of an ideal triangle's.
    """
    totals = dict.fromkeys(("motional", "inductor_voltage", "cm_voltage", "node_a", "node_b", "vin"), 0.0)
    for order, coefficient in enumerate(harmonics, start=1):
        phasors = branch_phasors(resonator, coupling, order * frequency, 1j * coefficient)
        for name in totals:
            totals[name] += phasors[name].imag
    slope = sum(-order * coefficient.imag for order, coefficient in enumerate(harmonics, start=1))
    return StartState(
        phase=float("nan"),
        vsw=sum(coefficient.real for coefficient in harmonics),
        rising=slope > 0,
        inductor_current=totals["motional"],
        inductor_voltage=totals["inductor_voltage"],
        cm_voltage=totals["cm_voltage"],
        node_a=totals["node_a"],
        node_b=totals["node_b"],
        vin=totals["vin"],
    )
