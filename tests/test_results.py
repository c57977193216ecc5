import json
import shutil
from pathlib import Path

import pytest

from jalrectune import results

VALUES = Path(__file__).parent / "cases" / "results" / "spec" / "values.csv"


def report(leave_out=()):
    """A sign-off report for every row of the configuration: harvest fails, pce fails under a pending row, and each
    stretch row is not measured."""
    items, notes = [], []
    for row in results.rows(results.CONFIG):
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, not measured: a test case")
        elif row["name"] not in leave_out:
            item = {"name": row["name"], "status": "fail" if row["name"] in ("harvest", "pce") else "pass"}
            items.append(item | ({"pending": "a test case"} if row["name"] == "pce" else {}))
    return {"checks": {"spec": {"items": items, "notes": notes}}}


@pytest.fixture
def case(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(VALUES, tmp_path / "spec" / "values.csv")
    (tmp_path / "report.json").write_text(json.dumps(report()))
    return tmp_path


def line(text, name):
    (found,) = [row for row in text.splitlines() if row.startswith((f"| {name} |", f"| {name} (own) |"))]
    return [cell.strip() for cell in found.strip("|").split("|")]


def test_every_corner_and_a_miss_are_printed(case):
    text = results.table(case, "CI on abc")
    harvest = line(text, "harvest")
    assert harvest[1] == ">= 1.2 uA"
    assert harvest[2:5] == ["6.12", "1.1", "9.5"]
    assert harvest[5] == "schematic"
    assert harvest[6] == "CI on abc, harvest"
    assert harvest[7] == "unmet"
    onset = line(text, "limiter_onset")
    assert onset[2:5] == ["1.83 to 1.87", "-", "-"]
    assert onset[7] == "met"


def test_a_worst_case_row_names_its_range(case):
    assert line(results.table(case, "x"), "limiter_stability")[1] == (
        ">= 45 deg, worst over 100 nA to 100 uA and 20 pF to 450 nF, storage unloaded and under 1 Mohm")
    assert line(results.table(case, "x"), "limiter_clamp")[1] == "<= 1.95 V, 3sigma of 30 samples"


def test_own_rows_are_marked_and_the_specification_rows_are_not(case):
    text = results.table(case, "x")
    assert "| slope_draw (own) |" in text
    assert "| harvest |" in text


def test_a_row_without_figure_is_not_called_met(case):
    assert line(results.table(case, "x"), "pce")[7] == "no figure, pending"
    assert line(results.table(case, "x"), "low_power")[7] == "no figure, stretch"


def test_an_unknown_place_fails(case):
    (case / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nharvest,nokit,1,uA,schematic\n")
    with pytest.raises(results.ResultsError):
        results.table(case, "x")


def test_a_row_the_report_leaves_out_fails(case):
    (case / "report.json").write_text(json.dumps(report(leave_out=("search",))))
    with pytest.raises(results.ResultsError):
        results.table(case, "x")
