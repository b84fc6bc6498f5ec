import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def values():
    return datasheet.read_values(CASES / "datasheet_values.csv")


def test_corners(values):
    summary = datasheet.summarise(values, "settle")
    assert (summary["least"], summary["typical"], summary["greatest"]) == (0.125, 0.25, 0.5)


def test_corners_in_either_order(values):
    summary = datasheet.summarise(list(reversed(values)), "settle")
    assert (summary["least"], summary["typical"], summary["greatest"]) == (0.125, 0.25, 0.5)


def test_samples_take_the_mean_as_typical(values):
    summary = datasheet.summarise(values, "f20")
    assert (summary["least"], summary["typical"], summary["greatest"]) == (1.0, 2.0, 3.0)


def test_statistic_bounds(values):
    summary = datasheet.summarise(values, "offset")
    assert (summary["least"], summary["typical"], summary["greatest"]) == (-6.0, -1.0, 4.0)


def test_row_without_typical(values):
    summary = datasheet.summarise(values, "pd_current")
    assert summary["typical"] is None and summary["least"] == summary["greatest"] == 8.5


def test_row_not_in_the_run(values):
    assert datasheet.summarise(values, "inl") is None


def test_missing_report_fails(tmp_path, capsys):
    spec = tmp_path / "bonhold" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    (spec / "table.md").write_text("| Row |\n")
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.load_run(tmp_path / "bonhold")
    assert datasheet.main(["--build", str(tmp_path), "--doc", str(tmp_path / "doc")]) == 1
    assert "report.json is missing" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit\nsettle,tt,0.25,LSB\n")
    with pytest.raises(datasheet.DatasheetError, match="no column netlist"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nsettle,tt,nan,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(tmp_path / "values.csv")


def test_macro_drawn_reads_the_wake_cells(tmp_path):
    wake = tmp_path / "spec" / "wake" / "tt"
    wake.mkdir(parents=True)
    (wake / "cells.spice").write_text("* The cells of bench wake\n* clkgen, extracted by Magic\n* seq\n")
    assert not datasheet.macro_drawn(tmp_path)
    (wake / "cells.spice").write_text("* The cells of bench wake\n* bonhold, extracted by Magic\n")
    assert datasheet.macro_drawn(tmp_path)


def test_macro_drawn_without_wake_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no wake folder"):
        datasheet.macro_drawn(tmp_path)


def test_withdrawn_row_prints_no_figure(values):
    summary = datasheet.summarise(values, "pd_current")
    row = {"name": "pd_current", "spec": {"about": "power-down current", "max": 5, "unit": "uA", "stretch": True},
           "bench": "wake", "summary": summary, "status": "stretch, missed", "source": "schematic", "reason": None,
           "item": None, "config": "bonhold", "withdrawn": True}
    assert "8.5" not in datasheet.electrical_table([row])
    assert "measured before the macro was drawn" in datasheet.open_rows([row])
