"""Resonator phasor tests"""

import cmath
import math

import pytest

from shuri.resonator import (Coupling, Resonator, branch_phasors, periodic_start_state, start_state,
                             triangle_harmonics, triangle_value)


def test_bench_resonator_elements():
    resonator = Resonator()
    assert resonator.lm == pytest.approx(14.95, rel=1e-3)
    assert resonator.cm == pytest.approx(0.2028e-15, rel=1e-3)
    assert resonator.time_constant == pytest.approx(39.9e-6, rel=1e-2)
    omega = 2 * math.pi * resonator.f0
    assert omega * resonator.lm == pytest.approx(1 / (omega * resonator.cm))


def test_triangle_fundamental_and_sum():
    terms = triangle_harmonics(0.31, 2000)
    assert terms[0] == (1, pytest.approx(8 * 0.31 / math.pi ** 2))
    assert terms[0][1] == pytest.approx(0.2513, rel=1e-3)
    # The series rebuilds the triangle's peak at a quarter period.
    peak = sum(coefficient * math.sin(order * math.pi / 2) for order, coefficient in terms)
    assert peak == pytest.approx(0.31, rel=1e-3)


def test_triangle_value_rises_through_zero():
    assert triangle_value(0.0, 0.31) == pytest.approx(0.0)
    assert triangle_value(math.pi / 2, 0.31) == pytest.approx(0.31)
    assert triangle_value(math.pi, 0.31) == pytest.approx(0.0)
    assert triangle_value(3 * math.pi / 2, 0.31) == pytest.approx(-0.31)


def test_motional_current_at_resonance_is_in_phase_and_scaled_by_the_plates():
    resonator, coupling = Resonator(), Coupling()
    phasors = branch_phasors(resonator, coupling, resonator.f0, 0.2513)
    # CP in series with both plates takes 0.882 of the drive across the resonator.
    share = 1 / (1 + 2 * resonator.cp / coupling.plate)
    assert abs(phasors["motional"]) == pytest.approx(0.2513 * share / resonator.rm, rel=0.02)
    assert math.degrees(math.atan2(phasors["motional"].imag, phasors["motional"].real)) == pytest.approx(0, abs=8)


def test_motional_current_two_percent_off_is_small_and_turned():
    resonator, coupling = Resonator(), Coupling()
    peak = abs(branch_phasors(resonator, coupling, resonator.f0, 1.0)["motional"])
    for scale in (0.98, 1.02):
        off = branch_phasors(resonator, coupling, scale * resonator.f0, 1.0)["motional"]
        assert abs(off) / peak == pytest.approx(1 / math.hypot(1, 2 * resonator.q * 0.02), rel=0.1)
    below = branch_phasors(resonator, coupling, 0.98 * resonator.f0, 1.0)["motional"]
    above = branch_phasors(resonator, coupling, 1.02 * resonator.f0, 1.0)["motional"]
    # Below resonance the branch is capacitive, so its current leads; above it lags.
    assert below.imag > 0 > above.imag


def test_feedthrough_square_across_rread():
    resonator, coupling = Resonator(rm=1e15), Coupling()
    state_current = 0.882e-12 * 3.58e6
    # 0.62 Vpp triangle at 2.89 MHz has a slope of 3.58 V/us.
    assert state_current * coupling.rread == pytest.approx(316e-6, rel=0.01)


def test_start_state_puts_the_motional_current_at_its_peak():
    resonator = Resonator()
    state = start_state(resonator, resonator.f0, 0.31)
    phasors = branch_phasors(resonator, Coupling(), resonator.f0, 8 * 0.31 / math.pi ** 2)
    assert state.inductor_current == pytest.approx(abs(phasors["motional"]), rel=0.01)
    assert abs(state.cm_voltage) < 0.02 * abs(phasors["cm_voltage"])
    # At resonance the current peaks with the drive, near the triangle's top.
    assert state.vsw == pytest.approx(0.31, abs=0.03)


def test_start_phase_follows_the_motional_current():
    resonator = Resonator()
    below = start_state(resonator, 0.98 * resonator.f0, 0.31)
    above = start_state(resonator, 1.02 * resonator.f0, 0.31)
    # A leading current peaks before the triangle's top, a lagging one after it.
    assert below.phase < math.pi / 2 < above.phase
    assert below.rising and not above.rising
    assert below.inductor_current > 0 and above.inductor_current > 0


def test_start_state_at_a_chosen_phase_obeys_the_branch_voltages():
    resonator = Resonator()
    for scale in (0.98, 1.0, 1.02):
        state = start_state(resonator, scale * resonator.f0, 0.31, phase=math.pi / 4)
        assert state.vsw == pytest.approx(0.155)
        assert state.rising
        across = state.node_a - state.node_b
        branch = state.inductor_current * resonator.rm + state.inductor_voltage + state.cm_voltage
        assert across == pytest.approx(branch, abs=1e-4 * abs(state.cm_voltage) + 1e-6)


def test_periodic_start_state_of_a_triangle_matches_the_triangle_model():
    resonator = Resonator()
    for scale in (0.98, 1.0, 1.02):
        expected = start_state(resonator, scale * resonator.f0, 0.31, phase=math.pi / 4)
        # Sine terms Im(b exp(j n (wt + phase))) are Re(-j b exp(j n phase) exp(j n wt)).
        harmonics = [0j] * 49
        for order, peak in triangle_harmonics(0.31):
            harmonics[order - 1] = -1j * peak * cmath.exp(1j * order * math.pi / 4)
        state = periodic_start_state(resonator, scale * resonator.f0, harmonics)
        assert state.vsw == pytest.approx(expected.vsw, abs=2e-3)
        assert state.rising
        assert state.inductor_current == pytest.approx(expected.inductor_current, rel=1e-9)
        assert state.inductor_voltage == pytest.approx(expected.inductor_voltage, rel=1e-9)
        assert state.node_a == pytest.approx(expected.node_a, rel=1e-9)


def test_periodic_start_state_follows_a_phase_shift_of_the_drive():
    resonator = Resonator()
    frequency = 0.98 * resonator.f0
    cosine = periodic_start_state(resonator, frequency, [0.25 + 0j])
    shifted = periodic_start_state(resonator, frequency, [0.25 * cmath.exp(0.1j)])
    # A drive 0.1 rad ahead moves the motional current's phasor by the same angle.
    phasor = branch_phasors(resonator, Coupling(), frequency, 1j * 0.25)["motional"]
    assert cosine.inductor_current == pytest.approx(phasor.imag)
    assert shifted.inductor_current == pytest.approx((phasor * cmath.exp(0.1j)).imag)
    # A sine rises through its mean at t = 0, a cosine sits at its top.
    assert periodic_start_state(resonator, frequency, [-0.25j]).rising
    assert not cosine.rising
