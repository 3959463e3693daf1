from pathlib import Path

import pytest

from eripa import records
from eripa.records import RecordError

CASES = Path(__file__).parent / "cases"


# MISMATCH SUMMARY
def test_summary_known_answer():
    summary = records.sample_summary(records.read_values(CASES / "values_samples.csv"), "ripple_mismatch")
    assert summary["count"] == 3
    assert summary["worst"] == pytest.approx(3.0)
    assert summary["worst_where"] == "tt_1v80_27C sample 2"
    assert summary["mean"] == pytest.approx(2.0)
    assert summary["sigma"] == pytest.approx(1.0)


def test_summary_worst_in_both_orders():
    rows = records.read_values(CASES / "values_samples.csv")
    assert records.sample_summary(rows, "ripple_mismatch")["worst"] == pytest.approx(3.0)
    assert records.sample_summary(list(reversed(rows)), "ripple_mismatch")["worst"] == pytest.approx(3.0)
    assert records.sample_summary(rows, "ripple_mismatch", worst="min")["worst"] == pytest.approx(1.0)
    assert records.sample_summary(list(reversed(rows)), "ripple_mismatch", worst="min")["worst"] == pytest.approx(1.0)


def test_summary_fails_on_a_missing_sample():
    rows = records.read_values(CASES / "values_samples.csv")
    assert records.sample_summary(rows, "ripple_mismatch", expected=3)["count"] == 3
    with pytest.raises(RecordError):
        records.sample_summary(rows, "ripple_mismatch", expected=4)


def test_summary_ignores_corner_rows():
    rows = records.read_values(CASES / "values_samples.csv")
    with pytest.raises(RecordError):
        records.sample_summary(rows, "ripple")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(RecordError):
        records.read_values(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(RecordError):
        records.read_values(CASES / "values_garbled.csv")


def test_short_line_fails():
    with pytest.raises(RecordError):
        records.read_values(CASES / "values_short.csv")


# RECORDS
def test_mismatch_record_names_command_and_figures():
    summary = records.sample_summary(records.read_values(CASES / "values_samples.csv"), "ripple_mismatch")
    text = records.mismatch_record(summary, "ripple_mismatch", "make mismatch", "2026-01-01")
    assert "make mismatch" in text and "2026-01-01" in text
    assert "3.000 %" in text and "2.000 %" in text and "1.000 %" in text


def test_crossings_record_lists_a_stopped_run(tmp_path):
    run = tmp_path / "hold_sf_1v80_27C"
    run.mkdir()
    (tmp_path / "hold_sf_1v80_27C.log").write_text("hold sf_1v80_27C: ngspice: exit code 1\n")
    text, stopped = records.crossings_record([run], "make crossings", "2026-01-01")
    assert stopped == ["hold_sf_1v80_27C"]
    assert "RUN STOPPED WITHOUT A TABLE" in text and "exit code 1" in text


def test_crossings_record_copies_table(tmp_path):
    run = tmp_path / "rect_sf_1v80_27C"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| lag | at most 20 |\n")
    text, stopped = records.crossings_record([run], "make crossings", "2026-01-01")
    assert stopped == []
    assert "rect_sf_1v80_27C" in text and "| lag | at most 20 |" in text
