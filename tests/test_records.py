# ============================================================================
# test_records.py : the model's record tables
# ============================================================================
import numpy as np

from blixer import records
from test_model import cubic, ideal


def test_records_name_met_and_missed_rows():
    parameters = ideal(if_transfer=cubic(), c_f=2e-12, generated="test parameters")
    text = records.document({"tt": parameters, "ss_cold": ideal(dc_offset_sigma_v=20e-3, if_transfer=cubic())})
    assert "test parameters" in text
    # 20 mV of offset sigma against 15.5 steps of 2.4 mV: many parts beyond the range miss
    summary = text.split("share of parts within 5 mV")[1].split("parts by uncalibrated")[0]
    assert "ss_cold" in summary and "missed" in summary
    tt_row = summary.split("* - tt")[1].split("* - ss_cold")[0]
    assert "100.00%" in tt_row and "met" in tt_row


def test_histogram_counts_every_part():
    values = np.array([0.5, -1.5, 2.5, 7.0, -40.0])
    counts = records.histogram(values, records.RESIDUAL_BINS_MV)
    assert sum(int(count) for count in counts) == values.size
    assert counts[0] == "1" and counts[-1] == "1"
