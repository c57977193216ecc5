import numpy as np
import pytest

from jalrectune import measure, startup


def waveforms(release_at=3e-6, code_changes=(), end_ready=True):
    times = np.linspace(0, 5e-6, 5001)
    storage = np.minimum(1.6, times / 3e-6 * 1.45)
    ready = np.where(times >= release_at, storage, 0.0)
    if not end_ready:
        ready[-10:] = 0.0
    code = np.full(times.size, 25)
    for when, value in code_changes:
        code[times >= when] = value
    bits = [np.where((code >> index) & 1, storage, 0.0) for index in range(6)]
    return times, storage, ready, bits


def test_clean_release_counts_no_early_steps():
    found = startup.figures(*waveforms())
    assert found["released"] == 1
    assert found["early_steps"] == 0
    assert found["release_v"] == pytest.approx(1.45, abs=0.01)
    assert found["ready_pulses"] == 1


def test_code_changes_before_release_are_counted_and_after_are_not():
    found = startup.figures(*waveforms(code_changes=[(1.5e-6, 26), (2e-6, 24), (4e-6, 23)]))
    assert found["early_steps"] == 2
    assert found["final_code"] == 23


def test_no_release_and_a_dropped_ready():
    found = startup.figures(*waveforms(release_at=9e-6))
    assert found["released"] == 0
    found = startup.figures(*waveforms(end_ready=False))
    assert found["released"] == 0


def test_missing_bits_fail():
    times, storage, ready, bits = waveforms()
    with pytest.raises(measure.MeasureError):
        startup.figures(times, storage, ready, bits[:5])


def test_plateau_is_the_last_positive_net_current():
    volts = [0.2, 0.4, 0.6, 0.8]
    assert startup.plateau(volts, [3e-9, 1e-9, -1e-9, -2e-9]) == pytest.approx(0.5)
    # unequal steps on either side of the crossing
    assert startup.plateau(volts, [3e-9, 3e-9, 1e-9, -3e-9]) == pytest.approx(0.65)
    assert startup.plateau(volts, [-1e-9, -2e-9, -3e-9, -4e-9]) == 0.2
    assert startup.plateau(volts, [1e-9, 2e-9, 3e-9, 4e-9]) == float("inf")


def test_plateau_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        startup.plateau([0.2, 0.4], [1e-9])
    with pytest.raises(measure.MeasureError):
        startup.plateau([0.4, 0.2], [1e-9, -1e-9])
    with pytest.raises(measure.MeasureError):
        startup.plateau([0.2, 0.4], [1e-9, float("nan")])


def test_early_release_is_a_ready_rise_below_the_upper_threshold_window():
    found = startup.figures(*waveforms(release_at=2.5e-6))
    # storage is at 1.21 V at 2.5 us in this record
    assert found["early_release"] == 1
    assert startup.figures(*waveforms())["early_release"] == 0


def write_record(folder, times, storage):
    columns = [storage, np.zeros_like(storage)] + [np.zeros_like(storage)] * 6
    table = np.column_stack([value for column in columns for value in (times, column)])
    np.savetxt(folder / "startup.txt", table)


def test_a_run_stopped_at_its_check_reads_as_stalled(tmp_path):
    times = np.linspace(0, 1.5e-6, 200)
    write_record(tmp_path, times, np.full(times.size, 0.01))
    found = startup.read(tmp_path, startup.ZERO_CHECK)
    assert found["stalled"] == 1 and found["released"] == 0
    assert found["run_us"] == pytest.approx(1.5)
    # a run that passed its check and went on is not stalled, whatever it reached
    times = np.linspace(0, 5e-6, 600)
    write_record(tmp_path, times, np.minimum(0.9, times / 1e-6 * 0.2))
    assert startup.read(tmp_path, startup.ZERO_CHECK)["stalled"] == 0


def test_each_run_is_looked_at_once_and_the_preset_runs_stop_below_the_early_limit():
    text = startup.transient(3.5e-6, startup.PRESET_CHECK, startup.PRESET_STOP_V)
    assert "stop when time > 1e-06" in text and "if checked_v > 0.65" in text
    assert "stop when v(vstore) > 1.3" in text
    assert startup.PRESET_STOP_V < startup.EARLY_BELOW
    assert "v(vstore) >" not in startup.transient(5e-6, startup.ZERO_CHECK)
