import numpy as np
import pytest

from jalrectune import carry, measure


def test_forced_top_drops_the_logic_and_exposes_the_bridge_nodes():
    text = carry.forced_top()
    assert "abridge" not in text and "alogic" not in text and "d_cosim" not in text
    ports = text.split(".subckt jalrectune_forced", 1)[1].split("\n* ", 1)[0]
    assert ports.split()[-6:] == ["lo0", "lo1", "lo2", "lo3", "lo4", "lo5"]
    # the logic's output cells stay, so the forced levels go through them
    assert "xlo5 lo5" in text


def test_sequence_takes_every_carry_up_and_back():
    first, codes = carry.sequence()
    moves = set(zip([first, *codes[:-1]], codes))
    for bit in range(1, 6):
        below = (1 << bit) - 1
        assert (below, below + 1) in moves and (below + 1, below) in moves


def test_code_sources_move_one_nanosecond_after_each_falling_edge():
    lines = carry.code_sources([31, 32], 31).split("\n")
    assert len(lines) == 6
    # bit 5 rises on the second falling edge, one clock period after the first at 250 ns, plus 1 ns
    points = [float(value) for value in lines[5].split("pwl(")[1].rstrip(")").split()]
    assert points[:2] == [0.0, 0.0]
    second_edge = 250e-9 + carry.PERIOD
    assert points[2] == pytest.approx(second_edge + 1e-9) and points[4] == pytest.approx(second_edge + 2e-9)
    assert points[5] == pytest.approx(1.8)


def synthetic(bump_step=None, bump=0.0):
    first, codes = carry.sequence()
    count = len(codes)
    volts = 1.45 + 1e-4 * np.arange(count)
    banks = (np.arange(count) % 2).astype(float)
    rises = 7e-3 - 4e-3 * (volts - 1.45) + 10e-6 * banks
    rises[0] += 80e-6  # the opening step, which is neither judged nor fitted
    if bump_step is not None:
        rises[bump_step] += bump
    return rises, volts, banks, codes, first


def test_figures_find_the_carry_and_ignore_the_lead_in():
    first, codes = carry.sequence()
    carry_step = next(index for index in range(1, len(codes)) if (codes[index - 1], codes[index]) == (31, 32))
    rises, volts, banks, codes, first = synthetic(carry_step, -120e-6)
    _, found = carry.figures(rises, volts, banks, codes, first, rises.copy())
    assert found["apparent_rise_uv"] == pytest.approx(120, rel=1e-3)
    assert found["worst_step"] == carry_step + 1 and found["worst_step_code"] == 32
    assert found["quiet_slope_uv_per_mv"] == pytest.approx(-4, rel=1e-3)
    # the same charge drawn less reads with the other sign, and a smaller bump elsewhere is not the worst
    rises, volts, banks, codes, first = synthetic(carry_step, 30e-6)
    _, found = carry.figures(rises, volts, banks, codes, first, rises.copy())
    assert found["apparent_rise_uv"] == pytest.approx(30, rel=1e-3)


def test_figures_fail_on_a_garbled_record():
    rises, volts, banks, codes, first = synthetic()
    rises[5] = np.nan
    with pytest.raises(measure.MeasureError):
        carry.figures(rises, volts, banks, codes, first, rises.copy())


def test_clock_period_walks_round_the_rf_carrier():
    # a period that is a whole number of RF periods would sample one RF phase at every step
    cycles = carry.PERIOD * 868e6
    assert 0.1 < cycles % 1 < 0.9
    assert carry.PERIOD == pytest.approx(500e-9, rel=2e-3)
