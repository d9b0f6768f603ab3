# ============================================================================
# test_settled.py : the settled development bench's measurement code
# ============================================================================
import json

import numpy as np
import pytest

from blixer import settled
from blixer.waveform import WaveformError

VDD = 1.2
STEP = 1e-12


def clock(time):
    """The calibration clock: high for the first half of each 62.5 ns period."""
    return np.where((time % settled.PERIOD) < settled.PERIOD / 2, VDD, 0.0)


def main_table(codes_i, codes_q, inputs_i, inputs_q, periods=None):
    """A main run whose clock is enabled for len(codes) strobes, code k and input k held from strobe k - 1's fall."""
    count = len(codes_i)
    stop = (count + 1) * settled.PERIOD
    time = np.arange(0, stop, 50e-12)
    table = {"time": time, "clk": clock(time)}
    # strobe k at k periods (k = 1 ... count); values change at the falling edge before it
    index = np.clip(np.floor((time - settled.PERIOD / 2) / settled.PERIOD).astype(int) + 1, 0, count) - 1
    index = np.clip(index, 0, count - 1)
    table["cmp_clk_en"] = np.where(time < (count + 0.5) * settled.PERIOD, VDD, 0.0)
    table["code_i"] = np.asarray(codes_i, float)[index]
    table["code_q"] = np.asarray(codes_q, float)[index]
    table["cmpi"] = 1e-3 * np.asarray(inputs_i, float)[index]
    table["cmpq"] = 1e-3 * np.asarray(inputs_q, float)[index]
    # the first edge at 0 is a strobe too; give it the first values
    return table


def test_strobes_read_codes_and_inputs_at_each_edge():
    table = main_table([16, 8, 12], [16, 24, 20], [9.0, -5.0, 2.0], [-4.0, 6.0, -1.0])
    found = settled.strobes(table, VDD)
    codes = [(strobe[3], strobe[4]) for strobe in found]
    assert codes[-3:] == [(16, 16), (8, 24), (12, 20)]
    assert found[-2][1] == pytest.approx(-5.0, abs=1e-6)
    assert found[-2][2] == pytest.approx(6.0, abs=1e-6)


def test_read_strobes_take_the_last_of_each_held_code():
    # bit 4's code seen four times, bit 3's held two strobes, bit 0's once
    rows = [(t, 0.0, 0.0, 16, 16) for t in range(4)] + [(4, 0, 0, 8, 24), (5, 0, 0, 8, 24), (6, 0, 0, 9, 25)]
    assert settled.read_strobes(rows) == [3, 5, 6]


def test_a_code_outside_the_range_fails():
    table = main_table([16, 40], [16, 8], [1.0, 2.0], [1.0, 2.0])
    with pytest.raises(WaveformError):
        settled.strobes(table, VDD)


def test_a_missing_column_fails():
    table = main_table([16, 8], [16, 8], [1.0, 2.0], [1.0, 2.0])
    del table["code_q"]
    with pytest.raises(WaveformError):
        settled.strobes(table, VDD)


def test_no_enabled_strobe_fails():
    table = main_table([16, 8], [16, 8], [1.0, 2.0], [1.0, 2.0])
    table["cmp_clk_en"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        settled.strobes(table, VDD)


def levels_at(lines, name, when):
    """Level of one PWL source at a time, from the written lines."""
    line = next(line for line in lines if line.startswith(f"vtrim_{name} "))
    words = line.split("pwl(")[1].rstrip(")").split()
    times, values = np.array(words[0::2], float), np.array(words[1::2], float)
    return float(np.interp(when, times, values))


def test_trim_sources_hold_each_code_on_the_right_bits():
    lines = settled.trim_sources([16, 8, 13], [16, 17, 3], VDD)
    middle = settled.FIRST_CHANGE + settled.SEGMENT / 2
    last = settled.FIRST_CHANGE + settled.SEGMENT * 1.5
    assert [levels_at(lines, f"i{bit}", 100e-9) for bit in range(4, -1, -1)] == [VDD, 0, 0, 0, 0]
    assert [levels_at(lines, f"i{bit}", middle) for bit in range(4, -1, -1)] == [0, VDD, 0, 0, 0]
    assert [levels_at(lines, f"i{bit}", last) for bit in range(4, -1, -1)] == [0, VDD, VDD, 0, VDD]
    assert [levels_at(lines, f"q{bit}", middle) for bit in range(4, -1, -1)] == [VDD, 0, 0, 0, VDD]
    assert [levels_at(lines, f"q{bit}", last) for bit in range(4, -1, -1)] == [0, 0, 0, VDD, VDD]


def settled_table(values_i, values_q, drift=0.0):
    """A settled run: segment k holds values k, with a ramp of drift mV over each segment's last period."""
    count = len(values_i)
    stop = settled.FIRST_CHANGE + (count - 1) * settled.SEGMENT + settled.PERIOD
    time = np.arange(0, stop, 50e-12)
    index = np.clip(np.floor((time - settled.FIRST_CHANGE) / settled.SEGMENT).astype(int) + 1, 0, count - 1)
    ends = settled.FIRST_CHANGE + index * settled.SEGMENT - settled.PERIOD / 2
    ramp = drift * np.clip(1 + (time - ends) / settled.PERIOD, 0, 1)
    return {"time": time, "clk": clock(time),
            "cmpi": 1e-3 * (np.asarray(values_i, float)[index] + ramp),
            "cmpq": 1e-3 * (np.asarray(values_q, float)[index] - ramp)}


def test_settled_values_at_each_segments_last_strobe():
    found = settled.settled_values(settled_table([9.0, -5.0, 2.5], [-4.0, 11.0, 0.5], drift=0.2), 3)
    assert found["settled_i_mv"] == pytest.approx([9.2, -4.8, 2.7], abs=0.01)
    assert found["settled_q_mv"] == pytest.approx([-4.2, 10.8, 0.3], abs=0.01)
    assert found["drift_i_mv"] == pytest.approx([0.2, 0.2, 0.2], abs=0.01)
    assert found["drift_q_mv"] == pytest.approx([-0.2, -0.2, -0.2], abs=0.01)


def test_a_settled_run_that_stops_early_fails():
    table = settled_table([9.0, -5.0], [1.0, 2.0])
    with pytest.raises(WaveformError):
        settled.settled_values(table, 3)


def test_step_from_settled_codes():
    assert settled.step_mv([16, 8, 12, 10, 11], [14.0, -1.2, 6.4, 2.6, 4.5]) == pytest.approx(1.9, abs=0.02)
    with pytest.raises(WaveformError):
        settled.step_mv([16], [14.0])


def kept(codes_i, settled_i, codes_q, settled_q):
    return {"codes_i": codes_i, "settled_i_mv": settled_i, "codes_q": codes_q, "settled_q_mv": settled_q}


def test_compare_gives_the_signed_error_in_steps_and_the_worst():
    # step 2 mV on both; I's second read strobe reads 1 mV above its settled value, Q's first 1.5 mV below
    codes_i, codes_q = [16, 8, 12], [16, 24, 20]
    table = main_table(codes_i, codes_q, [10.0, -5.0, 3.0], [-7.5, 10.0, 2.0])
    lines, worst = settled.compare(table, VDD, kept(codes_i, [10.0, -6.0, 3.0], codes_q, [-6.0, 10.0, 2.0]))
    assert worst == pytest.approx(0.75, abs=0.01)
    assert any("I code  8" in line and "+0.50 step" in line for line in lines)
    assert any("Q code 16" in line and "-0.75 step" in line for line in lines)
    # the same errors with I and Q swapped give the same worst
    swapped = main_table(codes_q, codes_i, [-7.5, 10.0, 2.0], [10.0, -5.0, 3.0])
    _, worst_swapped = settled.compare(swapped, VDD, kept(codes_q, [-6.0, 10.0, 2.0], codes_i, [10.0, -6.0, 3.0]))
    assert worst_swapped == pytest.approx(worst, abs=1e-9)


def test_compare_fails_when_main_took_other_codes():
    table = main_table([16, 8, 12], [16, 24, 20], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(WaveformError):
        settled.compare(table, VDD, kept([16, 8, 4], [1.0, 2.0, 3.0], [16, 24, 20], [1.0, 2.0, 3.0]))


def test_kept_values_need_the_same_sources(tmp_path):
    root = tmp_path
    for name in ("spice/a.sp", "layout/core.tcl", "layout/pex.tcl", "rtl/a.sv", "benches/main.sp",
                 "benches/common/a.sp", "benches/dev/settled_tb.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(name)
    missing, reason = settled.kept_values("tt", root)
    assert missing is None and "no settled values" in reason
    (root / "blixer" / "settled").mkdir(parents=True)
    path = root / "blixer" / "settled" / "tt.json"
    path.write_text(json.dumps({"sources": settled.sources_digest(root), "codes_i": [16]}))
    found, _ = settled.kept_values("tt", root)
    assert found["codes_i"] == [16]
    (root / "spice" / "a.sp").write_text("changed")
    stale, reason = settled.kept_values("tt", root)
    assert stale is None and "other sources" in reason


def test_period_means_follow_an_exponential_without_the_strobe_ripple():
    # code 2 moves I by 8 steps of 2 mV with a 16 ns time constant; a 3 mV ripple at the clock rides on it
    count, tau = 2, 16e-9
    stop = settled.FIRST_CHANGE + settled.SEGMENT + settled.PERIOD
    time = np.arange(0, stop, 50e-12)
    change = settled.FIRST_CHANGE
    level = np.where(time >= change, 16.0 * (1 - np.exp(-(time - change) / tau)), 0.0)
    ripple = 3.0 * np.sin(2 * np.pi * time / settled.PERIOD)
    table = {"time": time, "ifi": 1e-3 * (level + ripple), "ifq": -1e-3 * (level + ripple)}
    found = settled.period_means(table, count)
    first = 16.0 * (1 - tau / settled.PERIOD * (1 - np.exp(-settled.PERIOD / tau)))
    assert found["period_i_mv"][1][0] == pytest.approx(first, abs=0.05)
    assert found["period_i_mv"][1][-1] == pytest.approx(16.0, abs=0.01)
    assert found["period_q_mv"][1][-1] == pytest.approx(-16.0, abs=0.01)
    assert found["period_i_mv"][0] == pytest.approx([0.0] * 5, abs=0.01)


def test_last_drift_in_steps_takes_the_worst_segment_either_way():
    assert settled.last_drift_steps([[1.0, 2.0, 2.0], [5.0, 4.2, 4.0]], 2.0) == pytest.approx(0.1)
    assert settled.last_drift_steps([[5.0, 4.2, 4.0], [1.0, 2.0, 2.0]], 2.0) == pytest.approx(0.1)
    assert settled.last_drift_steps([[0.0, 1.0, 0.0]], 2.0) == pytest.approx(0.5)
