# ============================================================================
# test_logic_bench.py : figures of the logic bench and reset test
# ============================================================================
from pathlib import Path

import pytest

from blixer import logic_bench
from blixer.logic_bench import LogicOutputError

CASES = Path(__file__).parent / "cases"
BENCH = (CASES / "logic_bench_output.txt").read_text()
RESET = (CASES / "logic_reset_output.txt").read_text()


def test_bench_figures():
    found = logic_bench.bench_figures(BENCH)
    assert found == {"failures": 1, "listed_misses": 1, "cases": 4, "worst_ready_ns": 812.0}


def test_reset_figures():
    assert logic_bench.reset_figures(RESET) == {"unknown_outputs": 3, "reset_starts": 3}


@pytest.mark.parametrize("text", [
    "",
    BENCH.replace("cal_sar_tb summary: cases 4, failures 1, listed misses 1, worst enable to ready 812.000 ns\n", ""),
    BENCH.replace("failures 1,", "failures one,"),
    BENCH.replace("failures 1,", "failures 0,"),
    BENCH.replace("case range_00: FAIL", "case range_00 FAIL"),
    BENCH.replace("case rail_below: pass", "case rail_below: passed?"),
    BENCH + "cal_sar_tb summary: cases 4, failures 1, listed misses 1, worst enable to ready 812.000 ns\n",
    "cal_sar_tb summary: cases 0, failures 0, listed misses 0, worst enable to ready 0.000 ns\n",
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(LogicOutputError):
        logic_bench.bench_figures(text)


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("cal_sar_reset_tb summary: starts 3, unknown outputs 3\n", ""),
    RESET.replace("unknown outputs 3 of 14", "unknown outputs three of 14"),
    RESET.replace("unknown outputs 3\n", "unknown outputs 0\n"),
    RESET.replace("reset start 1,", "reset start 2,"),
    "\n".join(line for line in RESET.splitlines() if not line.startswith("reset start 1,")),
    RESET.replace("unknown outputs 3 of 14", "unknown outputs 30 of 14"),
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(LogicOutputError):
        logic_bench.reset_figures(text)


def test_failed_compile_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "cal_sar.sv").write_text("module cal_sar (;\n")
    with pytest.raises(LogicOutputError):
        logic_bench.simulate("reset", tmp_path, root=tmp_path)
