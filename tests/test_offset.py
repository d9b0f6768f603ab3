# ============================================================================
# test_offset.py : figures of the trim search
# ============================================================================
from pathlib import Path

import pytest

from blixer import offset
from blixer.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_figures_of_a_search():
    found = offset.figures(offset.results((CASES / "search_log.txt").read_text()))
    assert found["residual_mv"] == pytest.approx(0.9)
    assert found["uncal_mv"] == pytest.approx(12.3)
    assert found["code_i"] == 7 and found["code_q"] == 21
    assert found["uncal_i_steps"] == pytest.approx(8.2)
    assert found["codes_at_rail"] == 0
    assert found["vcm_v"] == pytest.approx(0.3412)


def test_missing_vcm_fails():
    text = (CASES / "search_log.txt").read_text().replace("RESULT vcm 0.3412\n", "")
    with pytest.raises(WaveformError):
        offset.figures(offset.results(text))


@pytest.mark.parametrize("residual_i, residual_q, worst", [(0.0031, -0.0012, 3.1), (0.0012, -0.0031, 3.1)])
def test_worst_residual_in_both_orders(residual_i, residual_q, worst):
    text = (CASES / "search_log.txt").read_text()
    text = text.replace("residual_i -0.0002", f"residual_i {residual_i}").replace("residual_q 0.0009", f"residual_q {residual_q}")
    assert offset.figures(offset.results(text))["residual_mv"] == pytest.approx(worst)


def test_code_at_rail_is_counted():
    text = (CASES / "search_log.txt").read_text().replace("code_q 21", "code_q 31")
    assert offset.figures(offset.results(text))["codes_at_rail"] == 1


def test_reversed_dac_fails():
    text = (CASES / "search_log.txt").read_text().replace("step_i 0.0015", "step_i -0.0015")
    with pytest.raises(WaveformError):
        offset.figures(offset.results(text))


@pytest.mark.parametrize("text", ["", "RESULT code_i seven\n", (CASES / "search_log_truncated.txt").read_text()])
def test_missing_or_garbled_search_fails(text):
    with pytest.raises(WaveformError):
        offset.figures(offset.results(text))


def test_deck_includes_the_sample_files(tmp_path):
    text = offset.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert text.splitlines()[1] == f'.include "{tmp_path / "header.spice"}"'
    assert text.splitlines()[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert text.rstrip().endswith(".end")
