# ============================================================================
# test_crossings_table.py : worst values of the crossing table
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc/plots/crossings_table.py"
spec = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

SPECS = {"gain_i": {"min": 20}, "offset_residual": {"max": 5}}


def values(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,extracted\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("order", [(21.5, 19.0), (19.0, 21.5)])
def test_worst_gain_is_the_lowest_in_either_order(tmp_path, order):
    path = values(tmp_path, "values.csv", [("gain_i", "ff_hot_low frf=2.44e9", value) for value in order])
    assert crossings_table.worst_values([path], SPECS)[("gain_i", "ff_hot_low")] == 19.0


@pytest.mark.parametrize("order", [("1.2", "3.4"), ("3.4", "1.2")])
def test_worst_residual_is_the_highest_in_either_order(tmp_path, order):
    sample = tmp_path / "spec"
    for number, value in enumerate(order, 1):
        folder = sample / "offset" / f"ss_cold_bcs_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"residual_mv = {value}\nuncal_mv = 0.5\n")
    found = {}
    crossings_table.offset_samples(sample, found)
    assert found[("offset_residual", "ss_cold_bcs")] == 3.4


def test_failed_samples_are_named(tmp_path):
    log = tmp_path / "crossings.log"
    log.write_text("offset ss_cold_bcs mismatch: 1 of 2 runs failed: the command exited with 1\n")
    assert crossings_table.failed_runs(log)[("offset_residual", "ss_cold_bcs")] == "1 of 2 samples failed"


def test_no_values_fails(tmp_path):
    path = values(tmp_path, "values.csv", [])
    with pytest.raises(SystemExit):
        crossings_table.worst_values([path], SPECS)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings_table.worst_values([tmp_path / "absent.csv"], SPECS)
