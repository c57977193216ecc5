from pathlib import Path

import pytest

from jalrectune import results

CASE = Path(__file__).parent / "cases" / "results_values.csv"


def line(text, name):
    (found,) = [row for row in text.splitlines() if row.startswith((f"| {name} |", f"| {name} (own) |"))]
    return [cell.strip() for cell in found.strip("|").split("|")]


def test_every_corner_and_a_miss_are_printed():
    text = results.table(CASE, "CI on abc")
    harvest = line(text, "harvest")
    assert harvest[1] == ">= 1.2 uA"
    assert harvest[2:5] == ["6.12", "1.1", "9.5"]
    assert harvest[5] == "schematic"
    assert harvest[6] == "CI on abc, harvest"
    assert harvest[7] == "unmet"
    onset = line(text, "limiter_onset")
    assert onset[2:5] == ["1.83 to 1.87", "-", "-"]
    assert onset[7] == "met"


def test_own_rows_are_marked_and_the_specification_rows_are_not():
    text = results.table(CASE, "x")
    assert "| slope_draw (own) |" in text
    assert "| harvest |" in text


def test_a_row_without_figure_is_not_called_met():
    assert line(results.table(CASE, "x"), "pce")[7].startswith("no figure")


def test_an_unknown_place_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nharvest,nokit,1,uA,schematic\n")
    with pytest.raises(results.ResultsError):
        results.table(bad, "x")
