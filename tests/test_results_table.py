import json
import shutil

import pytest

from duiramp import results_table

CASES = "tests/cases/results_table"


def test_rows_in_order_with_signoff_status():
    lines = results_table.table([f"{CASES}/run"], [f"{CASES}/config.toml"])
    assert [line[0] for line in lines] == ["residual_overshoot", "sndr_fast", "sndr_fast_stretch", "ramp_trip_to_off"]
    residual, sndr, stretch, trip = lines
    assert residual[1:3] == ("<= 3 mV", "1.28 (typ), 3.5 (slow)")
    assert residual[5] == "pending"
    assert sndr[1] == ">= 60 dB" and sndr[3].startswith("model")
    assert sndr[5] == "met; " + results_table.SLOW_SNDR
    assert stretch[1] == ">= 66 dB (stretch)" and stretch[5] == "missed (stretch); " + results_table.SLOW_SNDR
    assert residual[5] == "pending" and trip[5] == "fail"
    assert trip[5] == "fail"


def test_blocks_are_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"top\n{results_table.BEGIN['md']}\nold\n{results_table.END['md']}\nbottom\n")
    lines = results_table.table([f"{CASES}/run"], [f"{CASES}/config.toml"])
    results_table.replace_block(readme, results_table.markdown(lines, "the test run"), "md")
    text = readme.read_text()
    assert "old" not in text and text.startswith("top\n") and text.endswith("bottom\n")
    assert "| sndr_fast | >= 60 dB | 62.5 (typ) |" in text

    readme.write_text("no block here\n")
    with pytest.raises(results_table.ResultsError):
        results_table.replace_block(readme, "x", "md")


def test_garbled_and_missing_runs_are_refused(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(f"{CASES}/run", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("62.5", "n/a", 1))
    with pytest.raises(results_table.ResultsError):
        results_table.table([run], [f"{CASES}/config.toml"])

    shutil.copy(f"{CASES}/run/spec/values.csv", values)
    (run / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(results_table.ResultsError):
        results_table.table([run], [f"{CASES}/config.toml"])

    (run / "report.json").unlink()
    with pytest.raises(results_table.ResultsError):
        results_table.table([run], [f"{CASES}/config.toml"])
