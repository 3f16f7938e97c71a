"""Measurement tests on known signals"""

import math

import numpy as np
import pytest

from shuri import measure, placement
from shuri.measure import MeasureError
from shuri.waveform import WaveformError, read_wrdata

PERIOD = 1 / 2.89e6


def triangle(time, low=0.22, high=0.84, period=PERIOD):
    """Triangle rising through its mid-point at t = 0."""
    phase = (time / period + 0.25) % 1.0
    return low + (high - low) * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def chop_wave(time, delay, vdd=1.2, period=PERIOD, late_edge=None, extra=0.0, edge=20e-12):
    """CHOP high while the triangle is above its mid-point, delayed; one edge index may be moved by extra."""
    edges = np.arange(-2, int(time[-1] / (period / 2)) + 2) * period / 2 + delay
    if late_edge is not None:
        edges[late_edge] += extra
    level = np.zeros_like(time)
    for index, when in enumerate(edges):
        step = np.clip((time - when) / edge + 0.5, 0, 1)
        level = level + (step if index % 2 == 0 else -step)
    return vdd * np.clip(level, 0, 1)


def test_contrast_picks_the_worse_side_in_both_orders():
    assert measure.contrast_db(600, 60, 30) == pytest.approx(20.0)
    assert measure.contrast_db(600, 30, 60) == pytest.approx(20.0)


def test_contrast_uses_magnitudes_of_signed_codes():
    assert measure.contrast_db(-600, 6, -60) == pytest.approx(20.0)


def test_contrast_catches_a_factor_of_two():
    assert measure.contrast_db(600, 120, 30) == pytest.approx(20 * math.log10(5))


def test_contrast_floors_zero_codes_off_the_peak_at_half_a_code():
    assert measure.contrast_db(600, 0, 0) == pytest.approx(20 * math.log10(1200))
    assert measure.contrast_db(600, 0, 1) == pytest.approx(20 * math.log10(600))
    assert measure.contrast_db(600, 1, 0) == pytest.approx(20 * math.log10(600))


def test_contrast_rejects_zero_and_garbage():
    with pytest.raises(MeasureError):
        measure.contrast_db(0, 10, 10)
    with pytest.raises(MeasureError):
        measure.contrast_db("six hundred", 10, 10)
    with pytest.raises(MeasureError):
        measure.contrast_db(float("nan"), 10, 10)


def test_signed_code():
    assert measure.signed_code(615, 0) == 615
    assert measure.signed_code(615, 1) == -615
    with pytest.raises(MeasureError):
        measure.signed_code(2048, 0)
    with pytest.raises(MeasureError):
        measure.signed_code(12, 2)


def test_rejection_scales_by_measured_amplitudes():
    # In phase: 800 codes for 36 uV, so 8000 for 360 uV, against a residue of 10 codes.
    assert measure.rejection_db(10, 360, 800, 36) == pytest.approx(20 * math.log10(800))
    assert measure.rejection_db(-10, 360, 800, 36) == pytest.approx(20 * math.log10(800))


def test_rejection_amplitudes_are_not_swapped():
    assert measure.rejection_db(10, 360, 800, 36) > measure.rejection_db(10, 36, 800, 360) + 39


def test_rejection_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.rejection_db(10, 0, 800, 36)
    with pytest.raises(MeasureError):
        measure.rejection_db(10, 360, 0, 36)
    with pytest.raises(MeasureError):
        measure.rejection_db(None, 360, 800, 36)


def test_frequency_steps_in_both_orders():
    assert measure.frequency_steps([1.0, 3.0, 4.0, 8.0]) == (1.0, 4.0)
    assert measure.frequency_steps([1.0, 5.0, 7.0, 8.0]) == (1.0, 4.0)


def test_frequency_steps_sees_a_reversal():
    low, high = measure.frequency_steps([1.0, 2.0, 1.5, 3.0])
    assert low == pytest.approx(-0.5)
    assert high == pytest.approx(1.5)


def test_frequency_steps_rejects_short_or_bad_input():
    with pytest.raises(MeasureError):
        measure.frequency_steps([1.0])
    with pytest.raises(MeasureError):
        measure.frequency_steps([1.0, float("nan")])


def test_period_of_a_sine():
    time = np.linspace(0, 10e-6, 20001)
    value = 0.5 + 0.3 * np.sin(2 * np.pi * 2.89e6 * time)
    assert measure.period(time, value, 0.5) == pytest.approx(PERIOD, rel=1e-4)
    assert measure.period(time, value, 0.5, cycles=4) == pytest.approx(PERIOD, rel=1e-4)


def test_period_needs_two_crossings():
    time = np.linspace(0, 1e-7, 100)
    with pytest.raises(MeasureError):
        measure.period(time, np.zeros_like(time), 0.5)


def test_crossings_edge_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 2)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, "up")


def test_placement_of_an_exact_chop_is_zero():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    placement = measure.chop_placement_pct(time, triangle(time), chop_wave(time, 1e-9), 0.6, 1e-9)
    assert placement == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("edge_index", [5, 6])
def test_placement_finds_one_late_edge(edge_index):
    time = np.arange(0, 6 * PERIOD, 5e-12)
    chop = chop_wave(time, 1e-9, late_edge=edge_index, extra=0.5e-9)
    placement = measure.chop_placement_pct(time, triangle(time), chop, 0.6, 1e-9)
    assert placement == pytest.approx(100 * 0.5e-9 / PERIOD, rel=0.03)


def test_placement_takes_off_the_nominal_delay():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    chop = chop_wave(time, 2e-9)
    assert measure.chop_placement_pct(time, triangle(time), chop, 0.6, 2e-9) == pytest.approx(0.0, abs=0.01)
    assert measure.chop_placement_pct(time, triangle(time), chop, 0.6, 1e-9) == pytest.approx(100 * 1e-9 / PERIOD, rel=0.03)


def test_placement_fails_on_an_inverted_chop():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    chop = 1.2 - chop_wave(time, 1e-9)
    with pytest.raises(MeasureError):
        measure.chop_placement_pct(time, triangle(time), chop, 0.6, 1e-9)


def test_placement_fails_on_a_flat_vsw():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    with pytest.raises(MeasureError):
        measure.chop_placement_pct(time, np.full_like(time, 0.53), chop_wave(time, 1e-9), 0.6, 1e-9)


def test_wrdata_reads_pairs_of_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n2e-9 1.7 2e-9 2.7\n")
    time, (first, second) = read_wrdata(path, 2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(first) == [1, 1.5, 1.7]
    assert list(second) == [2, 2.5, 2.7]


def test_wrdata_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(WaveformError):
        read_wrdata(short, 2)


def test_demodulated_amplitude_of_squares_in_phase_and_quadrature():
    time = np.linspace(0, 4 * PERIOD, 40001)
    vsw = triangle(time)
    in_phase = np.sign(vsw - 0.53)
    quadrature = np.sign(np.gradient(vsw, time))
    signal = 36e-6 * in_phase + 360e-6 * quadrature + 0.45
    assert measure.demodulated_amplitude(time, signal, vsw - 0.53) == pytest.approx(36e-6, rel=0.01)
    assert measure.demodulated_amplitude(time, signal, np.gradient(vsw, time)) == pytest.approx(360e-6, rel=0.01)
    assert measure.demodulated_amplitude(time, -signal, vsw - 0.53) == pytest.approx(-36e-6, rel=0.01)


def test_demodulated_amplitude_rejects_bad_input():
    time = np.linspace(0, PERIOD, 11)
    with pytest.raises(MeasureError):
        measure.demodulated_amplitude(time, np.full(10, 1.0), np.ones(11))
    with pytest.raises(MeasureError):
        measure.demodulated_amplitude(time, np.full(11, np.nan), np.ones(11))


def test_chop_delays_give_the_nominal_delay():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    delays, period_mean = measure.chop_delays(time, triangle(time), chop_wave(time, 1.3e-9), 0.6)
    assert period_mean == pytest.approx(PERIOD, rel=1e-4)
    assert delays.mean() == pytest.approx(1.3e-9, abs=20e-12)
    assert delays.size >= 8


def read_square(time, amplitude=0.35e-3, period=PERIOD, offset=0.45):
    """Square across RREAD from CP: high while the triangle rises, with 1 ns edges centred on each turn."""
    phase = (time / period + 0.25) % 1.0
    distance = np.minimum(np.abs(phase - 0.5), np.minimum(phase, 1 - phase)) * period
    rising = np.where(phase < 0.5, 1.0, -1.0)
    return offset + amplitude * rising * np.clip(distance / 0.5e-9, 0, 1)


def spike_at(time, when, height, width=2e-9):
    return height * np.exp(-(((time - when) / width) ** 2))


# turns of the test triangle with a whole half period on each side in a record of three periods
TROUGH = 1.75 * PERIOD
PEAK = 1.25 * PERIOD


def test_settled_period_of_a_steady_triangle():
    time = np.arange(-0.1 * PERIOD, 4.2 * PERIOD, 50e-12)
    mean, first, last, start, stop = measure.settled_period(time, triangle(time), 0.53, 2e-4)
    assert mean == pytest.approx(PERIOD, rel=1e-5)
    assert first == pytest.approx(last, rel=1e-5)
    assert start == pytest.approx(0.0, abs=1e-11)
    assert stop == pytest.approx(4 * PERIOD, rel=1e-4)


def test_settled_period_sees_a_drifting_oscillator():
    time = np.arange(0, 4.2 * PERIOD, 50e-12)
    # period grows by 1% over the record
    stretched = time * (1 - 0.005 * time / time[-1])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_period(time, triangle(stretched), 0.53, 2e-4)


def test_settled_period_needs_two_whole_periods():
    time = np.arange(0, 1.5 * PERIOD, 50e-12)
    with pytest.raises(MeasureError, match="three"):
        measure.settled_period(time, triangle(time), 0.53, 2e-4)


def test_swing_of_a_triangle():
    time = np.arange(0, 3 * PERIOD, 50e-12)
    assert measure.swing_vpp(time, triangle(time), 0, 2 * PERIOD) == pytest.approx(0.62, abs=1e-4)
    assert measure.swing_vpp(time, triangle(time, 0.30, 0.60), 0, 2 * PERIOD) == pytest.approx(0.30, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.02, 0.01), (0.01, 0.02)])
def test_swing_takes_the_largest_overshoot_in_both_orders(first, second):
    time = np.arange(0, 3 * PERIOD, 50e-12)
    vsw = triangle(time) + spike_at(time, PEAK, first) + spike_at(time, PEAK - PERIOD, second)
    assert measure.swing_vpp(time, vsw, 0, 2.9 * PERIOD) == pytest.approx(0.64, abs=2e-4)


def test_swing_rejects_bad_input():
    time = np.arange(0, 3 * PERIOD, 50e-12)
    with pytest.raises(MeasureError, match="window"):
        measure.swing_vpp(time, triangle(time), 0, 4 * PERIOD)
    with pytest.raises(MeasureError, match="one length"):
        measure.swing_vpp(time, triangle(time)[:-1], 0, PERIOD)
    vsw = triangle(time)
    vsw[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.swing_vpp(time, vsw, 0, PERIOD)


def test_clean_square_has_no_spike():
    time = np.arange(0, 3 * PERIOD, 20e-12)
    spike, amplitude = measure.turn_spike(time, triangle(time), read_square(time), 0, time[-1])
    assert amplitude == pytest.approx(0.35e-3, rel=1e-3)
    assert spike == pytest.approx(0.0, abs=1e-6)


def test_spike_beyond_the_new_level():
    # at a trough the square steps up, and the spike overshoots the high level
    time = np.arange(0, 3 * PERIOD, 20e-12)
    vread = read_square(time) + spike_at(time, TROUGH + 3e-9, 8.4e-3)
    spike, amplitude = measure.turn_spike(time, triangle(time), vread, 0, time[-1])
    assert spike == pytest.approx(8.4e-3, rel=0.01)
    assert spike / amplitude == pytest.approx(24.0, rel=0.01)


def test_spike_below_the_low_level_counts_with_its_sign():
    time = np.arange(0, 3 * PERIOD, 20e-12)
    vread = read_square(time) + spike_at(time, PEAK + 3e-9, -2e-3)
    spike, _ = measure.turn_spike(time, triangle(time), vread, 0, time[-1])
    assert spike == pytest.approx(2e-3, rel=0.01)


def test_dip_inside_the_square_is_no_spike():
    # a dip of 0.5 mV from the high level stays above the low level
    time = np.arange(0, 3 * PERIOD, 20e-12)
    vread = read_square(time) + spike_at(time, TROUGH + 20e-9, -0.5e-3)
    spike, _ = measure.turn_spike(time, triangle(time), vread, 0, time[-1])
    assert spike == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3e-3, 6e-3), (6e-3, 3e-3)])
def test_spike_takes_the_worst_turn_in_both_orders(first, second):
    time = np.arange(0, 3 * PERIOD, 20e-12)
    vread = read_square(time) + spike_at(time, TROUGH + 3e-9, first) + spike_at(time, PEAK + 3e-9, -second)
    spike, _ = measure.turn_spike(time, triangle(time), vread, 0, time[-1])
    assert spike == pytest.approx(6e-3, rel=0.01)


def test_spike_rejects_bad_input():
    time = np.arange(0, 3 * PERIOD, 20e-12)
    vsw = triangle(time)
    with pytest.raises(MeasureError, match="flat"):
        measure.turn_spike(time, np.full_like(time, 0.53), read_square(time), 0, time[-1])
    with pytest.raises(MeasureError, match="one length"):
        measure.turn_spike(time, vsw, read_square(time)[:-5], 0, time[-1])
    with pytest.raises(MeasureError, match="turns"):
        measure.turn_spike(time, vsw, read_square(time), 0, 0.4 * PERIOD)
    with pytest.raises(MeasureError, match="amplitude is zero"):
        measure.turn_spike(time, vsw, np.full_like(time, 0.45), 0, time[-1])
    garbled = read_square(time)
    garbled[10] = np.inf
    with pytest.raises(MeasureError, match="finite"):
        measure.turn_spike(time, vsw, garbled, 0, time[-1])


def test_worst_placement_takes_the_worse_record(tmp_path):
    # write two records, one exact and one with a late edge
    time = np.arange(0, 6 * PERIOD, 5e-12)
    exact = chop_wave(time, 1e-9)
    late = chop_wave(time, 1e-9, late_edge=5, extra=0.5e-9)
    for name, chop in (("exact.txt", exact), ("late.txt", late)):
        table = np.column_stack([time, triangle(time), time, chop])
        np.savetxt(tmp_path / name, table)
    paths = [tmp_path / "exact.txt", tmp_path / "late.txt"]
    worst = placement.worst_placement(paths, 0.6, 1e-9)
    assert worst == pytest.approx(100 * 0.5e-9 / PERIOD, rel=0.05)
    assert placement.worst_placement(paths[:1], 0.6, 1e-9) == pytest.approx(0.0, abs=0.01)
