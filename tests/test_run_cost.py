import shutil
from pathlib import Path

import pytest

from duiramp.run_cost import CostError, log_figures, mos_devices, runs, table

CASE = Path(__file__).parent / "cases" / "run_cost"
RUN = CASE / "bench" / "typ"


def test_devices_are_counted_through_the_hierarchy():
    # two pairs of two and a buffer of two inverters of two; the first definition of inv holds
    assert mos_devices(RUN / "run.sp") == 8


def test_iterations_and_seconds_are_read():
    assert log_figures(RUN / "run.log") == (1000, 2.5)


def test_table_gives_device_iterations_and_rate():
    text = table(runs(CASE))
    assert "| bench/typ | 1000 | 8 | 0.0 | 2 | 312.50 |" in text
    assert "| all 1 runs | | | 0.0 | 2 | 312.50 |" in text


def test_a_log_without_iterations_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "bench" / "typ" / "run.log").write_text("Total analysis time (seconds) = 2.5\n")
    with pytest.raises(CostError):
        runs(tmp_path / "case")


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(CostError):
        runs(tmp_path)


def test_a_subcircuit_that_calls_itself_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".subckt loop a\nx1 a loop\n.ends loop\nx0 n loop\n")
    with pytest.raises(CostError):
        mos_devices(deck)
