import math

import numpy as np
import pytest

from jalrectune import antenna, measure

FREQUENCY = 868e6


def sine(amplitude, phase=0.0, periods=20, points=2000, jitter=False):
    times = np.linspace(0, periods / FREQUENCY, points)
    if jitter:
        times = np.sort(times + np.random.default_rng(7).uniform(0, 0.2 / FREQUENCY / points, points))
    return times, amplitude * np.cos(2 * math.pi * FREQUENCY * times + phase)


def test_phasor_amplitude_and_phase():
    times, values = sine(0.3, phase=0.5, jitter=True)
    value = measure.phasor(times, values, FREQUENCY)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=5e-3)


def test_phasor_rejects_short_and_garbled_records():
    times, values = sine(0.3, periods=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phasor(times, values, FREQUENCY)
    times, values = sine(0.3)
    values[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.phasor(times, values, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        measure.phasor(times[::-1], values, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        measure.phasor(times, values[:-1], FREQUENCY)


def test_capacitor_admittance_has_the_right_sign_and_size():
    capacitance, conductance = 450e-15, 60e-6
    times, volts = sine(0.4)
    omega = 2 * math.pi * FREQUENCY
    current = conductance * volts - capacitance * omega * 0.4 * np.sin(omega * times)
    value = measure.admittance(times, volts, current, FREQUENCY)
    assert measure.capacitance(value, FREQUENCY) == pytest.approx(capacitance, rel=1e-2)
    assert value.real == pytest.approx(conductance, rel=1e-2)
    # an inductive current must come out negative
    inductive = measure.admittance(times, volts, -current + 2 * conductance * volts, FREQUENCY)
    assert measure.capacitance(inductive, FREQUENCY) < 0


def test_step_rises_follow_the_edges_and_the_delay():
    times = np.linspace(0, 3e-6, 3001)
    slope = np.where(times < 1.5e-6, 20e-3 / 1e-6, 10e-3 / 1e-6)
    storage = 1.45 + np.concatenate([[0], np.cumsum(slope[1:] * np.diff(times))])
    edges = [0.5e-6, 1.0e-6, 2.0e-6]
    rises = measure.step_rises(times, storage, edges, delay=25e-9)
    assert rises[0] == pytest.approx(20e-3 * 0.475, rel=1e-3)
    assert rises[1] == pytest.approx(10e-3 * 0.5 + 20e-3 * 0.475, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_rises(times, storage, edges[::-1])
    with pytest.raises(measure.MeasureError):
        measure.step_rises(times, storage, [0.5e-6, 4e-6])


def test_window_rises_take_each_window_alone():
    times = np.linspace(0, 2e-6, 2001)
    storage = 1.45 + np.where(times < 1e-6, 20e-3 * times / 1e-6, 20e-3 + 5e-3 * (times - 1e-6) / 1e-6)
    rises = measure.window_rises(times, storage, [0.1e-6, 1.2e-6], [0.35e-6, 1.6e-6])
    assert rises[0] == pytest.approx(20e-3 * 0.25, rel=1e-6)
    assert rises[1] == pytest.approx(5e-3 * 0.4, rel=1e-6)
    # start and end swapped must fail, not come back with the sign turned
    with pytest.raises(measure.MeasureError):
        measure.window_rises(times, storage, [0.35e-6], [0.1e-6])
    with pytest.raises(measure.MeasureError):
        measure.window_rises(times, storage, [0.1e-6], [2.5e-6])
    with pytest.raises(measure.MeasureError):
        measure.window_rises(times, storage, [0.1e-6, 0.2e-6], [0.3e-6])


def test_first_crossings_find_the_edge_that_was_asked_for():
    times = np.linspace(0, 1e-6, 1001)
    # a clock of 400 ns period, high from 100 ns to 300 ns, with 10 ns edges
    phase = (times - 100e-9) % 400e-9
    clock = np.clip(np.minimum(phase, 210e-9 - phase) / 10e-9, 0, 1) * 1.4
    rising = measure.first_crossings(times, clock, 0.7, [0.0, 0.35e-6])
    assert rising == pytest.approx([105e-9, 505e-9], abs=1e-10)
    falling = measure.first_crossings(times, clock, 0.7, [0.0, 0.35e-6], falling=True)
    assert falling == pytest.approx([305e-9, 705e-9], abs=1e-10)
    # a level that follows a supply: half of a supply that is 1.4 V everywhere is the same edge
    assert measure.first_crossings(times, clock, np.full(times.shape, 0.7), [0.0]) == pytest.approx([105e-9], abs=1e-10)
    with pytest.raises(measure.MeasureError):
        measure.first_crossings(times, clock, 0.7, [0.95e-6])
    with pytest.raises(measure.MeasureError):
        measure.first_crossings(times, clock, 2.0, [0.0])


def test_settle_counts_the_last_step_outside_the_window():
    assert measure.settle_steps([30, 31, 30, 29, 28, 27, 26, 25, 24, 25, 26], best=25) == 5
    assert measure.settle_steps([25, 26, 24, 25], best=25) == 0
    assert measure.settle_steps([20, 22, 28, 24], best=25) == 3
    # a record that ends outside the window gives more than its steps
    assert measure.settle_steps([25, 26, 27, 28], best=25) == 4
    with pytest.raises(measure.MeasureError):
        measure.settle_steps([], best=25)
    with pytest.raises(measure.MeasureError):
        measure.settle_steps([25.5, 26], best=25)


def test_best_code_in_both_orders():
    assert measure.best_code({24: 1.1e-6, 25: 1.3e-6, 26: 1.2e-6}) == (25, 1.3e-6)
    assert measure.best_code({26: 1.2e-6, 25: 1.3e-6, 24: 1.1e-6}) == (25, 1.3e-6)
    assert measure.best_code({30: 2e-6, 10: 1e-6})[0] == 30
    assert measure.best_code({10: 2e-6, 30: 1e-6})[0] == 10
    with pytest.raises(measure.MeasureError):
        measure.best_code({})
    with pytest.raises(measure.MeasureError):
        measure.best_code({1: math.nan, 2: 1e-6})


def test_antenna_figures_of_the_specification():
    assert antenna.source_amplitude(-15) == pytest.approx(0.045, rel=1e-2)
    assert antenna.source_amplitude(-10) == pytest.approx(0.080, rel=1e-3)
    assert antenna.resonant_capacitance() == pytest.approx(0.461e-12, rel=2e-3)
    assert antenna.resonant_capacitance(inductance=73e-9 * 1.08) == pytest.approx(0.426e-12, rel=2e-3)
    assert antenna.resonant_capacitance(inductance=73e-9 * 0.92) == pytest.approx(0.501e-12, rel=2e-3)
    # a lossy load needs a little less capacitance, never more
    assert antenna.resonant_capacitance(100e-6) < antenna.resonant_capacitance()
    with pytest.raises(ValueError):
        antenna.resonant_capacitance(1.0)


def test_resonance_code():
    assert measure.resonance_code(461e-15, 350e-15, 4.5e-15) == pytest.approx(24.67, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.resonance_code(461e-15, 350e-15, -4.5e-15)


def carry_record(bump_at=(), bump=0.0, steps=28, seed=3):
    """Rises that fall with storage, a bank offset, and a bump on the steps named."""
    rng = np.random.default_rng(seed)
    codes = [int(code) for code in rng.integers(0, 64, steps)]
    # hold every code for three steps so that quiet steps exist in both banks
    codes = [code for code in codes[: steps // 4] for _ in range(4)]
    storage = 1.45 + 0.004 * np.sin(np.arange(len(codes)))
    banks = np.arange(len(codes)) % 2
    rises = -4e-3 - 0.03 * (storage - 1.45) + 20e-6 * banks
    for index in bump_at:
        rises[index] += bump
    return rises, storage, banks, codes


def test_apparent_rise_is_zero_for_quiet_steps_and_finds_a_bump():
    rises, storage, banks, codes = carry_record()
    apparent, quiet, slope = measure.apparent_rises(rises, storage, banks, codes, codes[0])
    assert np.max(np.abs(apparent)) < 1e-9
    assert quiet[2] and quiet[3] and not quiet[4]
    # a rise that falls by 30 uV a millivolt of storage, as a shunt below onset makes it
    assert slope == pytest.approx(-0.03, rel=1e-6)
    rises, storage, banks, codes = carry_record(bump_at=[4], bump=60e-6)
    apparent, _, _ = measure.apparent_rises(rises, storage, banks, codes, codes[0])
    assert apparent[4] == pytest.approx(60e-6, rel=1e-6)
    # a step that draws less charge reads with the other sign
    rises, storage, banks, codes = carry_record(bump_at=[8], bump=-60e-6)
    apparent, _, _ = measure.apparent_rises(rises, storage, banks, codes, codes[0])
    assert apparent[8] == pytest.approx(-60e-6, rel=1e-6)
    assert abs(apparent[4]) < 1e-9


def test_apparent_rise_takes_the_storage_slope_and_bank_out():
    # quiet steps alone fix the line, so the storage slope and the bank offset do not read as a bump anywhere
    rises, storage, banks, codes = carry_record(bump_at=[4, 9], bump=30e-6)
    apparent, _, _ = measure.apparent_rises(rises, storage, banks, codes, codes[0])
    others = np.delete(apparent, [4, 9])
    assert np.max(np.abs(others)) < 1e-9


def test_apparent_rise_rejects_garbled_records():
    rises, storage, banks, codes = carry_record()
    with pytest.raises(measure.MeasureError):
        measure.apparent_rises(rises[:-1], storage, banks, codes, codes[0])
    with pytest.raises(measure.MeasureError):
        measure.apparent_rises(rises, storage, banks * 2, codes, codes[0])
    bad = rises.copy()
    bad[3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.apparent_rises(bad, storage, banks, codes, codes[0])
    with pytest.raises(measure.MeasureError):
        measure.apparent_rises(rises, storage, banks, [float(code) for code in codes], codes[0])
    # a code that changes every step leaves no quiet step to fit
    moving = list(range(len(codes)))
    with pytest.raises(measure.MeasureError):
        measure.apparent_rises(rises, storage, banks, moving, 63)
