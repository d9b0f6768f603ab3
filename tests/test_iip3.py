# ============================================================================
# test_iip3.py : the iip3 bench's run decks and failed runs
# ============================================================================
import os
import re
from pathlib import Path

import numpy as np
import pytest

from blixer import iip3, stretch
from blixer.waveform import WaveformError
from test_stretch import cubic_runs

# iip3_run.log is run 0's log of the bench at tt, its node table cut to twelve
# rows; iip3_missing_cells.log is ngspice's own log of a run deck whose cells
# file is missing
CASES = Path(__file__).parent / "cases"
END = 140e-9
TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"xdut.x1\""


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text((CASES / "model_header.spice").read_text())
    return path


class Ended:
    """A run that has already ended with the given exit code."""

    def __init__(self, code=0):
        self.code = code

    def wait(self):
        return self.code

    def poll(self):
        return self.code


def write_table(folder, step, end=END, columns=iip3.COLUMNS):
    time = np.linspace(0, end, 201)
    rows = np.column_stack([time] + [np.sin(2e8 * index * time) for index in range(1, len(columns))])
    np.savetxt(folder / f"iip3_{step}.txt", rows, fmt="%.10e", header=" ".join(columns), comments="")


def write_run(folder, step, log=None, **table):
    write_table(folder, step, **table)
    (folder / f"iip3_{step}.log").write_text((CASES / "iip3_run.log").read_text() if log is None else log)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_run_k_sets_step_k_and_keeps_every_other_line(header, tmp_path):
    netlist = tmp_path / "cells.spice"
    source = iip3.DECK.read_text().splitlines()[1:]
    for step in range(stretch.IIP3_RUNS):
        lines = iip3.deck(step, header, netlist).splitlines()
        assert lines[1:3] == [f'.include "{header}"', f'.include "{netlist}"']
        assert [line for line in lines if re.match(r"\s*\.param\s+step\b", line)] == [f".param step={step}"]
        body = lines[3:3 + len(source)]
        for old, new in zip(source, body, strict=True):
            if old.startswith(".include"):
                included = (iip3.DECK.parent / old.split()[1]).resolve()
                assert new == f'.include "{included}"' and included.is_file()
            elif old.startswith(".param step"):
                assert new == f".param step={step}"
            else:
                assert new == old
        assert lines[3 + len(source):] == [".param vdd=1.2", ".end"]


def test_the_corner_vdd_comes_after_the_deck_own(header, tmp_path):
    header.write_text(header.read_text().replace(".param vdd=1.2", ".param vdd=1.08"))
    text = iip3.deck(5, header, tmp_path / "cells.spice")
    assert re.findall(r"(?m)^\.param vdd=(\S+)", text)[-1] == "1.08"


@pytest.mark.parametrize("steps", ["", ".param step=0\n.param step=1\n"])
def test_a_deck_without_a_single_step_fails(header, tmp_path, steps):
    source = tmp_path / "bench.sp"
    source.write_text(f"title\n.param level=-40\n{steps}.control\ntran 7p 140n\n.endc\n")
    with pytest.raises(WaveformError):
        iip3.deck(1, header, tmp_path / "cells.spice", source)


def test_a_header_without_vdd_fails(header, tmp_path):
    header.write_text("* nokit\n.option reltol=1e-3\n")
    with pytest.raises(WaveformError):
        iip3.deck(1, header, tmp_path / "cells.spice")


def test_end_time_of_the_deck():
    assert iip3.end_time(iip3.DECK.read_text()) == pytest.approx(140e-9)
    assert iip3.seconds("7p") == pytest.approx(7e-12)
    assert iip3.seconds("2meg") == pytest.approx(2e6)
    assert iip3.seconds("1.5e-7") == pytest.approx(150e-9)
    with pytest.raises(WaveformError):
        iip3.seconds("n140")
    with pytest.raises(WaveformError):
        iip3.end_time("tran 7p 140n\ntran 7p 70n\n")


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def test_a_clean_run_gives_its_table(tmp_path):
    write_run(tmp_path, 2)
    table = iip3.finished(tmp_path, 2, Ended(), END)
    assert table["time"][-1] == pytest.approx(END)
    assert set(iip3.COLUMNS) <= set(table)


@pytest.mark.parametrize("log", [(CASES / "iip3_missing_cells.log").read_text(),
                                 (CASES / "iip3_run.log").read_text() + TOO_SMALL + "\n", ""])
def test_an_ngspice_error_in_the_log_fails_the_run(tmp_path, log):
    write_run(tmp_path, 3, log=log)
    with pytest.raises(WaveformError, match="iip3 run 3"):
        iip3.finished(tmp_path, 3, Ended(), END)


def test_an_exit_code_fails_the_run(tmp_path):
    write_run(tmp_path, 4)
    with pytest.raises(WaveformError, match="iip3 run 4.*code 1"):
        iip3.finished(tmp_path, 4, Ended(1), END)


@pytest.mark.parametrize("damage", ["missing", "short", "no ifq", "garbled"])
def test_a_missing_short_or_garbled_table_fails_the_run(tmp_path, damage):
    write_run(tmp_path, 6, end=100e-9 if damage == "short" else END,
              columns=iip3.COLUMNS[:-1] if damage == "no ifq" else iip3.COLUMNS)
    if damage == "missing":
        (tmp_path / "iip3_6.txt").unlink()
    if damage == "garbled":
        (tmp_path / "iip3_6.txt").write_text((CASES / "garbled_waveform.txt").read_text())
    with pytest.raises(WaveformError, match="iip3 run 6"):
        iip3.finished(tmp_path, 6, Ended(), END)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def bench(tmp_path, header, monkeypatch):
    """A run folder and an ngspice that writes a cubic receiver's table for the deck's step and a clean run's log.

    The stand-in fails run 3 with an error line and a clean exit code when
    the folder holds a file named fail_3, and leaves run 5 without a table
    when it holds no_table_5.
    """
    tables = tmp_path / "tables"
    tables.mkdir()
    for step, table in enumerate(cubic_runs(stop=END + 2e-12, step=4e-12)):
        rows = np.column_stack([table[name] for name in iip3.COLUMNS])
        np.savetxt(tables / f"iip3_{step}.txt", rows, fmt="%.10e", header=" ".join(iip3.COLUMNS), comments="")
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!/bin/sh\n"
                        f"step=$(sed -n 's/^\\.param step=//p' \"$2\")\n"
                        f"if [ -e fail_3 ] && [ \"$step\" = 3 ]; then echo '{TOO_SMALL}'; exit 0; fi\n"
                        f"[ -e no_table_5 ] && [ \"$step\" = 5 ] || cp \"tables/iip3_$step.txt\" .\n"
                        f"cat '{CASES / 'iip3_run.log'}'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_the_command_prints_the_intercept_of_clean_runs(bench, capsys):
    assert iip3.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iip3_i_dbm"]) == pytest.approx(-10.0, abs=0.2)
    assert float(printed["iip3_dbm"]) == pytest.approx(-14.0, abs=0.2)
    assert all((bench / f"iip3_{step}.sp").is_file() for step in range(stretch.IIP3_RUNS))


def test_one_failed_run_fails_the_command(bench, capsys):
    (bench / "fail_3").touch()
    assert iip3.main() == 1
    captured = capsys.readouterr()
    assert "iip3 run 3" in captured.err and "Timestep too small" in captured.err
    assert "iip3 run 2" not in captured.err
    assert " = " not in captured.out


def test_a_run_that_left_no_table_fails_the_command_though_an_old_one_is_there(bench, capsys):
    (bench / "no_table_5").touch()
    (bench / "iip3_5.txt").write_text((bench / "tables" / "iip3_5.txt").read_text())
    assert iip3.main() == 1
    assert "iip3 run 5" in capsys.readouterr().err


def test_the_command_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert iip3.main() == 2
