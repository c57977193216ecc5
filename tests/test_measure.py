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
