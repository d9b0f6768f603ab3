# ============================================================================
# test_lo_offset.py : the LO-running offset bench's figures and worst sample
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from blixer import lo_offset, residual
from blixer.waveform import WaveformError

CASE = (Path(__file__).parent / "cases" / "lo_offset_run.log").read_text()


def figures(**changes):
    found = lo_offset.sample_figures(CASE, "case")
    return found | changes


def test_figures_are_read_with_their_signs():
    found = lo_offset.sample_figures(CASE, "case")
    assert found["muted_i_mv"] == -18.0 and found["muted_q_mv"] == 4.0
    assert found["shift_i_steps"] == 0.5 and found["shift_q_steps"] == -0.5
    assert found["step_i_mv"] == 2.0 and found["step_q_mv"] == 1.0
    # the measure lines (muted_i = ... from= ...) are not figures
    assert "muted_i" not in found


def test_a_missing_figure_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("shift_q_steps"))
    with pytest.raises(WaveformError, match="shift_q_steps"):
        lo_offset.sample_figures(text, "case")


def test_an_empty_log_fails():
    with pytest.raises(WaveformError, match="no "):
        lo_offset.sample_figures("", "case")


def test_a_garbled_figure_fails():
    with pytest.raises(WaveformError, match="not a number"):
        lo_offset.sample_figures(CASE.replace("step_q_mv = 1.0000000000e+00", "step_q_mv = 1.0e+0x"), "case")


def test_a_figure_printed_twice_fails():
    with pytest.raises(WaveformError, match="twice"):
        lo_offset.sample_figures(CASE + "open_i_mv = 1.0\n", "case")


def test_a_step_of_the_wrong_sign_fails():
    with pytest.raises(WaveformError, match="step"):
        lo_offset.sample_figures(CASE.replace("step_i_mv = 2.0000000000e+00", "step_i_mv = -2.0000000000e+00"), "case")


def test_miss_adds_the_offset_beyond_the_range_to_the_shift():
    # I: shift 0.2 and 17.5 steps muted, 2 beyond the range; Q: 0.6 inside it
    found = figures(shift_i_steps=0.2, muted_i_steps=-17.5, shift_q_steps=-0.6, muted_q_steps=3.0)
    assert lo_offset.miss_steps(found) == pytest.approx(2.2)
    # and the other way round, Q worse
    found = figures(shift_i_steps=0.6, muted_i_steps=3.0, shift_q_steps=-0.2, muted_q_steps=17.5)
    assert lo_offset.miss_steps(found) == pytest.approx(2.2)
    # inside the range the miss is the larger shift, whatever its sign
    found = figures(shift_i_steps=0.1, muted_i_steps=15.0, shift_q_steps=-0.4, muted_q_steps=-15.0)
    assert lo_offset.miss_steps(found) == pytest.approx(0.4)


def test_worst_sample_is_found_in_either_order():
    small = (3, figures(shift_i_steps=0.1, shift_q_steps=0.1))
    large = (7, figures(shift_i_steps=0.1, shift_q_steps=-0.45))
    assert lo_offset.worst_sample([small, large])[0] == 7
    assert lo_offset.worst_sample([large, small])[0] == 7


def test_no_samples_fail():
    with pytest.raises(WaveformError):
        lo_offset.worst_sample([])


def test_corner_with_a_missing_sample_fails(tmp_path):
    folder = tmp_path / "lo_offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(CASE)
    assert len(lo_offset.corner_samples(tmp_path, "tt", count=1)) == 1
    with pytest.raises(WaveformError, match="missing"):
        lo_offset.corner_samples(tmp_path, "tt", count=2)


def test_codes_at_ready_are_whole_words():
    time = np.linspace(0, 100e-9, 101)
    table = {"time": time, "code_i": np.where(time < 50e-9, 16.0, 21.0), "code_q": np.where(time < 50e-9, 16.0, 9.0)}
    assert residual.codes_at(table, 80e-9, 1.2) == [21, 9]
    assert residual.codes_at(table, 20e-9, 1.2) == [16, 16]
    table["code_i"] = np.full_like(time, 20.5)
    with pytest.raises(WaveformError, match="5-bit"):
        residual.codes_at(table, 80e-9, 1.2)


def test_residual_deck_removes_the_stand_ins_and_resolves_the_logic(tmp_path):
    (tmp_path / "header.spice").write_text("* ff_hot\n.temp 85\n.param vdd=1.32\n")
    text = residual.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert ".param standin=0" in text and ".param standin=1" not in text
    assert text.rindex(".param vdd=1.32") > text.rindex(".param vdd=1.2")
    assert f'.include "{tmp_path / "logic.sp"}"' in text
    logic = (tmp_path / "logic.sp").read_text()
    assert "$ROOT" not in logic and str(residual.ROOT / "build" / "cal_sar.vvp") in logic


def test_each_corner_comes_from_the_one_folder_that_holds_it(tmp_path):
    for folder, corner in (("a", "tt"), ("b", "ss_cold")):
        run = tmp_path / folder / "lo_offset" / f"{corner}_sample_1"
        run.mkdir(parents=True)
        (run / "run.log").write_text(CASE)
    folders = f"{tmp_path / 'a'},{tmp_path / 'b'}"
    assert lo_offset.corner_folder(folders, "ss_cold") == tmp_path / "b"
    assert lo_offset.corner_folder([tmp_path / "b", tmp_path / "a"], "tt") == tmp_path / "a"
    with pytest.raises(WaveformError, match="hold ff_hot"):
        lo_offset.corner_folder(folders, "ff_hot")
