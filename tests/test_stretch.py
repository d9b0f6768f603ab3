# ============================================================================
# test_stretch.py : IIP3 and strike recovery on made-up waveforms
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from blixer import stretch
from blixer.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"

F_RF = 2.44e9
F_LO = F_RF - 2e6
START = stretch.IIP3_SETTLE
STOP = 139.999e-9


# ----------------------------------------------------------------------------
# Two-tone intercept
# ----------------------------------------------------------------------------
def cubic_runs(iip3_i=-10.0, iip3_q=-14.0, tone_dbm=-40.0, gain_i=18.0, gain_q=20.0, beside=60e-6, even=0.0,
               phases=None, stop=140e-9, step=1e-12):
    """Runs of a receiver whose RF path is x + k x^3, the tones turned from run to run as plan() asks.

    The cubic's IIP3 is the pin amplitude sqrt(4 / (3 |k|)), which a
    matched 50 ohm source reaches at twice that EMF. Each IF line is the
    RF line's amplitude times the gain, I leads Q by 90 degrees, and every
    run settles alike. The product's third-order aliases (2 f2 - f1 beside
    its own, 3 f1 and 3 f2 through the LO's third harmonic) and 2 f1 + f2
    are added at the level beside. even adds content of order 2 in tone 1
    and none in tone 2 at that level: a 2 MHz line, a slow decay, and 2 f1
    through the LO's second harmonic.
    """
    time = np.arange(0, stop, step)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    tones = [F_RF + offset for offset in stretch.TONE_OFFSETS]
    first, second = (tone - F_LO for tone in tones)
    angle = 2 * np.pi * time
    runs = []
    for one, two in phases or stretch.plan():
        table = {"time": time,
                 "emf": emf * (np.sin(tones[0] * angle + one) + np.sin(tones[1] * angle + two)),
                 "pin": emf / 2 * (np.sin(tones[0] * angle + one) + np.sin(tones[1] * angle + two))
                 + 3e-3 * np.cos(F_LO * angle)}
        for branch, iip3, gain, shift in (("i", iip3_i, gain_i, math.pi / 2), ("q", iip3_q, gain_q, 0.0)):
            amplitude = emf / 2
            intercept_pin = math.sqrt(8 * 50 * 1e-3 * 10 ** (iip3 / 10)) / 2
            cubic = -4 / (3 * intercept_pin ** 2)
            fundamental = gain * amplitude * (1 + 9 / 4 * cubic * amplitude ** 2)
            product = gain * 3 / 4 * cubic * amplitude ** 3
            table[f"if{branch}"] = (0.4 + 5e-3 * np.cos(4 * F_LO * angle) + 2e-3 * np.exp(-time / 10e-9)
                                    + 1e-3 * np.exp(-time / 90e-9)
                                    + fundamental * np.cos(first * angle + one + shift)
                                    + fundamental * np.cos(second * angle + two + shift)
                                    + product * np.cos((2 * first - second) * angle + 2 * one - two + shift)
                                    + product * np.cos((2 * second - first) * angle + 2 * two - one + shift)
                                    + beside * np.cos(3 * first * angle + 3 * one + 2.0)
                                    + beside * np.cos(3 * second * angle + 3 * two + 1.5)
                                    + beside * np.cos((2 * first + second) * angle + 2 * one + two + 1.0)
                                    + even * np.cos((2 * first - second) * angle + 2 * one + 0.7)
                                    + even * np.exp(-time / 90e-9) * np.cos(2 * one + 0.3)
                                    + even * np.cos(2 * first * angle + 2 * one + 0.5))
        runs.append(table)
    return runs


def test_intercept_of_a_known_cubic():
    found = stretch.two_tone(cubic_runs(), F_RF, START, STOP)
    assert found["tone_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert found["iip3_i_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert found["iip3_q_dbm"] == pytest.approx(-14.0, abs=0.1)
    assert found["iip3_dbm"] == pytest.approx(-14.0, abs=0.1)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(18), abs=0.1)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(20), abs=0.1)
    assert found["fund_i_mv"] == pytest.approx(18 * 3.1623, rel=0.01)
    assert found["im3_i_uv"] == pytest.approx(18 * 3.1623, rel=0.01)


def test_a_product_twice_as_large_lowers_the_intercept_by_3_db():
    low, high = (stretch.intercept(-40.0, 0.05, product) for product in (2e-4, 1e-4))
    assert high - low == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert stretch.intercept(-40.0, 0.05, 0.05e-3) == pytest.approx(-10.0, abs=1e-9)
    quiet = stretch.two_tone(cubic_runs(iip3_i=-10.0), F_RF, START, STOP)
    loud = stretch.two_tone(cubic_runs(iip3_i=-10.0 - 10 * math.log10(2)), F_RF, START, STOP)
    assert loud["im3_i_uv"] / quiet["im3_i_uv"] == pytest.approx(2.0, rel=0.02)
    assert quiet["iip3_i_dbm"] - loud["iip3_i_dbm"] == pytest.approx(3.01, abs=0.1)


def test_a_tone_twice_as_large_shows():
    quiet = stretch.two_tone(cubic_runs(tone_dbm=-40.0), F_RF, START, STOP)
    loud = stretch.two_tone(cubic_runs(tone_dbm=-40.0 + 20 * math.log10(2)), F_RF, START, STOP)
    assert loud["tone_dbm"] - quiet["tone_dbm"] == pytest.approx(6.02, abs=0.01)
    assert loud["im3_i_uv"] / quiet["im3_i_uv"] == pytest.approx(8.0, rel=0.02)
    assert loud["iip3_i_dbm"] == pytest.approx(quiet["iip3_i_dbm"], abs=0.1)


def test_lines_beside_the_product_are_not_taken_for_it():
    clean = stretch.two_tone(cubic_runs(beside=0.0), F_RF, START, STOP)
    crowded = stretch.two_tone(cubic_runs(beside=200e-6), F_RF, START, STOP)
    assert crowded["iip3_i_dbm"] == pytest.approx(clean["iip3_i_dbm"], abs=0.05)
    assert crowded["iip3_q_dbm"] == pytest.approx(clean["iip3_q_dbm"], abs=0.05)


def test_content_even_in_tone_2_cancels():
    clean = stretch.two_tone(cubic_runs(), F_RF, START, STOP)
    floored = stretch.two_tone(cubic_runs(even=200e-6), F_RF, START, STOP)
    assert floored["im3_i_uv"] == pytest.approx(clean["im3_i_uv"], rel=0.005)
    assert floored["iip3_q_dbm"] == pytest.approx(clean["iip3_q_dbm"], abs=0.05)


def test_content_even_in_tone_2_would_show_without_its_turns():
    still = [(one, 0.0) for one, _ in stretch.plan()]
    with pytest.raises(WaveformError, match="turns tone 2"):
        stretch.two_tone(cubic_runs(even=200e-6, phases=still), F_RF, START, STOP)
    with pytest.raises(WaveformError, match=r"do not cancel order \(2, 0\)"):
        stretch.lines(still, stretch.IIP3_PRODUCT, 4e6, 6e6, 3)


def test_intercept_with_i_and_q_swapped():
    runs = cubic_runs(iip3_i=-10.0, iip3_q=-14.0)
    crossed = [dict(table, ifi=table["ifq"], ifq=table["ifi"]) for table in runs]
    straight = stretch.two_tone(runs, F_RF, START, STOP)
    swapped = stretch.two_tone(crossed, F_RF, START, STOP)
    assert swapped["iip3_i_dbm"] == pytest.approx(straight["iip3_q_dbm"], abs=0.01)
    assert swapped["iip3_q_dbm"] == pytest.approx(straight["iip3_i_dbm"], abs=0.01)
    assert straight["iip3_dbm"] == pytest.approx(straight["iip3_q_dbm"], abs=1e-9)
    assert swapped["iip3_dbm"] == pytest.approx(swapped["iip3_i_dbm"], abs=1e-9)
    assert swapped["iip3_dbm"] == pytest.approx(straight["iip3_dbm"], abs=0.01)


def test_intercept_without_tones_fails():
    runs = cubic_runs()
    for table in runs:
        table["emf"] = np.zeros_like(table["emf"])
    with pytest.raises(WaveformError):
        stretch.two_tone(runs, F_RF, START, STOP)


def test_intercept_of_empty_runs_fails():
    empty = {"time": np.array([]), "emf": np.array([]), "pin": np.array([]), "ifi": np.array([]), "ifq": np.array([])}
    with pytest.raises(WaveformError):
        stretch.two_tone([empty] * stretch.IIP3_RUNS, F_RF, START, STOP)
    with pytest.raises(WaveformError):
        stretch.two_tone([], F_RF, START, STOP)


def test_intercept_with_a_run_missing_fails():
    with pytest.raises(WaveformError, match="runs"):
        stretch.two_tone(cubic_runs()[:-1], F_RF, START, STOP)


def test_intercept_with_runs_out_of_order_fails():
    runs = cubic_runs()
    runs[1], runs[2] = runs[2], runs[1]
    with pytest.raises(WaveformError, match="run 1 turns tone 1"):
        stretch.two_tone(runs, F_RF, START, STOP)


def test_intercept_without_q_fails():
    runs = cubic_runs()
    for table in runs:
        del table["ifq"]
    with pytest.raises(WaveformError):
        stretch.two_tone(runs, F_RF, START, STOP)


def write_runs(folder, runs):
    for index, table in enumerate(runs):
        rows = np.column_stack([table[name] for name in ("time", "emf", "pin", "ifi", "ifq")])
        np.savetxt(folder / f"iip3_{index}.txt", rows, fmt="%.10e", header="time emf pin ifi ifq", comments="")


def test_intercept_from_the_run_folder(tmp_path, capsys):
    write_runs(tmp_path, cubic_runs(step=4e-12))
    stretch.iip3(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iip3_dbm"]) == pytest.approx(-14.0, abs=0.2)
    assert float(printed["iip3_i_dbm"]) == pytest.approx(-10.0, abs=0.2)


def test_a_folder_with_a_run_missing_or_garbled_fails(tmp_path):
    write_runs(tmp_path, cubic_runs(step=4e-12))
    (tmp_path / "iip3_3.txt").write_text((CASES / "garbled_waveform.txt").read_text())
    with pytest.raises(WaveformError):
        stretch.iip3(tmp_path)
    (tmp_path / "iip3_3.txt").unlink()
    with pytest.raises(WaveformError, match="iip3_3.txt"):
        stretch.iip3(tmp_path)


# ----------------------------------------------------------------------------
# Strike
# ----------------------------------------------------------------------------
def test_double_exponential_integral_equals_its_charge():
    time = np.arange(0, 3e-9, 0.1e-12)
    current = stretch.double_exponential(time, 0.96e-12, 12e-12, 48e-12, 0.5e-9)
    assert stretch.charge(time, current) == pytest.approx(0.96e-12, rel=1e-3)
    peak = time[np.argmax(current)] - 0.5e-9
    assert peak == pytest.approx(math.log(4) * 12e-12 * 48e-12 / 36e-12, abs=0.2e-12)
    assert current[time < 0.5e-9].max() == 0


def test_double_exponential_on_a_coarse_grid_keeps_its_charge():
    time = np.arange(0, 3e-9, 7e-12)
    current = stretch.double_exponential(time, 0.96e-12, 12e-12, 48e-12, 0.497e-9)
    assert stretch.charge(time, current) == pytest.approx(0.96e-12, rel=0.02)


def strike_table(tau_i=5e-9, peak_i=0.1, tau_q=3e-9, peak_q=-0.05, start=20e-9, stop=95e-9):
    """Struck outputs that leave their twins by a decaying exponential at the strike."""
    time = np.arange(0, stop, 5e-12)
    since = np.maximum(time - start, 0)
    twin_i = 0.01 + 3e-3 * np.cos(2 * np.pi * 4 * F_LO * time)
    twin_q = -0.004 + 3e-3 * np.sin(2 * np.pi * 4 * F_LO * time)
    on = time >= start
    return {"time": time,
            "strike": stretch.double_exponential(time, 0.96e-12, 12e-12, 48e-12, start),
            "rf_in_struck": -0.5 * on * np.exp(-since / 100e-12), "rf_in_twin": np.zeros_like(time),
            "ifi_struck": twin_i + peak_i * on * np.exp(-since / tau_i), "ifi_twin": twin_i,
            "ifq_struck": twin_q + peak_q * on * np.exp(-since / tau_q), "ifq_twin": twin_q}


def test_recovery_of_a_known_exponential():
    table = strike_table()
    found, last = stretch.strike_figures(table)
    assert found["recovery_i_ns"] == pytest.approx(5 * math.log(10), abs=0.01)
    assert found["recovery_q_ns"] == pytest.approx(3 * math.log(5), abs=0.01)
    assert found["recovery_ns"] == pytest.approx(5 * math.log(10), abs=0.01)
    assert found["excursion_mv"] == pytest.approx(100, abs=0.1)
    assert found["strike_charge_pc"] == pytest.approx(0.96, rel=0.01)
    assert found["strike_ns"] == pytest.approx(20, abs=0.01)
    assert last == "I"


@pytest.mark.parametrize("slow", ["i", "q"])
def test_recovery_picks_the_worst_of_i_and_q(slow):
    fast = "q" if slow == "i" else "i"
    table = strike_table(**{f"tau_{slow}": 8e-9, f"peak_{slow}": 0.04, f"tau_{fast}": 2e-9, f"peak_{fast}": -0.2})
    found, last = stretch.strike_figures(table)
    assert last == slow.upper()
    assert found["recovery_ns"] == pytest.approx(8 * math.log(4), abs=0.01)
    assert found[f"recovery_{fast}_ns"] == pytest.approx(2 * math.log(20), abs=0.01)
    assert found["excursion_mv"] == pytest.approx(200, abs=0.1)


def test_recovery_with_i_and_q_swapped():
    table = strike_table()
    crossed = dict(table, ifi_struck=table["ifq_struck"], ifi_twin=table["ifq_twin"],
                   ifq_struck=table["ifi_struck"], ifq_twin=table["ifi_twin"])
    straight, first = stretch.strike_figures(table)
    swapped, second = stretch.strike_figures(crossed)
    assert (first, second) == ("I", "Q")
    assert swapped["recovery_ns"] == pytest.approx(straight["recovery_ns"], abs=1e-6)
    assert swapped["recovery_i_ns"] == pytest.approx(straight["recovery_q_ns"], abs=1e-6)


def test_no_excursion_recovers_at_once():
    found, _ = stretch.strike_figures(strike_table(peak_i=5e-3, peak_q=-5e-3))
    assert found["recovery_ns"] == 0


def test_strike_of_the_wrong_charge_fails():
    table = strike_table()
    table["strike"] = 2 * table["strike"]
    with pytest.raises(WaveformError, match="pC"):
        stretch.strike_figures(table)


def test_output_still_off_at_the_end_fails():
    with pytest.raises(WaveformError, match="end of the run"):
        stretch.strike_figures(strike_table(tau_i=100e-9))


def test_recovery_too_close_to_the_end_fails():
    with pytest.raises(WaveformError, match="stays"):
        stretch.strike_figures(strike_table(tau_i=25e-9, peak_i=0.1))


def test_strike_without_current_fails():
    table = strike_table()
    table["strike"] = np.zeros_like(table["strike"])
    with pytest.raises(WaveformError):
        stretch.strike_figures(table)


def test_empty_strike_waveforms_fail():
    empty = {name: np.array([]) for name in strike_table()}
    with pytest.raises(WaveformError):
        stretch.strike_figures(empty)
    with pytest.raises(WaveformError):
        stretch.recovery([], [], [], 0.0)


def test_strike_file_cases_fail():
    with pytest.raises(WaveformError):
        read_table(CASES / "empty_waveform.txt")
    table = read_table(CASES / "strike_before_twin.txt")
    with pytest.raises(WaveformError, match="twin"):
        stretch.strike_figures(table)
