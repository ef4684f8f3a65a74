import pytest

import sys
import os

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

ROW = {"name": "undershoot", "figure": "loadstep.undershoot_mv", "max": 80, "unit": "mV",
       "about": "Undershoot |dV|"}


def test_summary_takes_the_worst_at_typical():
    measured = [("tt_27C_1v80", 46.0), ("ss_n40C_1v62", 56.7), ("ff_105C_1v98", 31.5)]
    assert datasheet_table.summary(ROW, measured) == ("31.5", "46.0", "56.7")
    margin = {"name": "pm", "figure": "loop.pm_deg", "min": 45}
    loads = [("tt_27C_1v80 iload=0.001", 65.0), ("tt_27C_1v80 iload=0.0001", 57.8)]
    assert datasheet_table.summary(margin, loads)[1] == "57.8"


def test_unrun_row_says_so():
    assert datasheet_table.summary(ROW, [])[0] == "not run"


def test_table_escapes_bars_and_names_sources():
    text = datasheet_table.table([ROW, {"name": "m", "figure": "model.x", "about": "m"}],
                                 {"undershoot": [("tt_27C_1v80", 46.0)]})
    assert "Undershoot \\|dV\\|" in text
    assert "     - model" in text and "     - extracted core" in text
    assert "≤ 80" in text


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\nundershoot,tt,forty\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(bad))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(tmp_path / "missing.csv"))
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(empty))


def test_markers_must_be_present():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.insert("no markers here", "table")
