# ============================================================================
# test_iq_balance.py : settled I/Q balance of the middle channel
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from blixer import measure
from blixer.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

F_RF = 2.44e9
F_LO = F_RF - 2e6


def iq_pair(phase=93.0, balance=0.5, modulation=0.05, tau=50e-9, stop=340e-9, step=4e-12):
    """A reversed pair whose gain settles with the stack: Q leads I by phase, I above Q by balance in dB.

    Both runs share a DC term, a settling baseline and LO ripple. The tone's
    gain carries a decaying ring of the given time constant, as the stack
    balance's settling gives, and I carries a faster tail of the tone's start.
    """
    time = np.arange(0, stop + step / 2, step)
    ring = np.exp(-time / tau) * np.cos(2 * np.pi * 3e6 * time + 0.7)
    baseline = 0.02 * np.exp(-time / tau) + 0.02 * np.cos(2 * np.pi * F_LO * time + 0.4) + 0.004
    carrier = 2 * np.pi * 2e6 * time + 0.3
    gain_i = 10.0
    gain_q = gain_i / 10 ** (balance / 20)
    tables = []
    for sign in (1, -1):
        tone = sign * 1e-3 * (1 + modulation * ring)
        tables.append({"time": time,
                       "pin": sign * 1e-3 * np.cos(2 * np.pi * F_RF * time) + 2e-3 * np.cos(2 * np.pi * F_LO * time),
                       "iport": sign * 1e-3 / 50 * np.cos(2 * np.pi * F_RF * time),
                       "ifi": gain_i * tone * np.cos(carrier) + sign * 3e-3 * np.exp(-time / 15e-9) + baseline,
                       "ifq": gain_q * tone * np.cos(carrier + np.radians(phase)) + baseline - 0.006,
                       "balx": 0.46 + 0.02 * ring})
    return tables


def test_settled_phase_and_balance_come_back():
    found = measure.settled_balance(*iq_pair(), F_RF, 300e-9, 340e-9)
    assert found["iq_phase_deg"] == pytest.approx(93.0, abs=0.1)
    assert found["iq_gain_balance_db"] == pytest.approx(0.5, abs=0.02)
    assert found["settled_gain_i_db"] == pytest.approx(20.0, abs=0.02)
    assert found["settled_gain_q_db"] == pytest.approx(19.5, abs=0.02)
    assert found["iq_phase_shift_deg"] < 0.1
    assert found["stack_tau_ns"] == pytest.approx(50.0, rel=0.05)
    assert found["iq_start_taus"] == pytest.approx(6.0, rel=0.05)


def test_i_and_q_swapped_flip_phase_and_balance():
    swap = lambda table: dict(table, ifi=table["ifq"], ifq=table["ifi"])
    positive, negative = iq_pair()
    found = measure.settled_balance(swap(positive), swap(negative), F_RF, 300e-9, 340e-9)
    assert found["iq_phase_deg"] == pytest.approx(-93.0, abs=0.1)
    assert found["iq_gain_balance_db"] == pytest.approx(-0.5, abs=0.02)


def test_early_window_is_off_and_its_shift_shows_it():
    positive, negative = iq_pair(modulation=0.3)
    early = measure.iq_balance(positive, negative, F_RF, 40e-9, 80e-9)
    assert abs(early["iq_phase_deg"] - 93.0) > 1.0
    assert measure.settled_balance(positive, negative, F_RF, 60e-9, 100e-9)["iq_phase_shift_deg"] > 0.5
    late = measure.settled_balance(positive, negative, F_RF, 300e-9, 340e-9)
    assert late["iq_phase_deg"] == pytest.approx(93.0, abs=0.1)
    assert late["iq_phase_shift_deg"] < 0.5


def test_window_past_the_run_fails():
    with pytest.raises(WaveformError):
        measure.settled_balance(*iq_pair(stop=310e-9), F_RF, 300e-9, 310e-9)


def test_same_sign_twice_has_no_tone():
    positive, _ = iq_pair(stop=120e-9)
    with pytest.raises(WaveformError):
        measure.iq_balance(positive, positive, F_RF, 80e-9, 120e-9)


@pytest.mark.parametrize("slow, fast", [(60e-9, 10e-9), (10e-9, 60e-9)])
def test_slowest_of_two_real_modes_in_both_orders(slow, fast):
    time = np.linspace(0, 400e-9, 4001)
    values = 0.3 + 0.01 * np.exp(-time / slow) - 0.02 * np.exp(-time / fast)
    assert measure.slowest_mode(time, values, 20e-9, 400e-9) == pytest.approx(60e-9, rel=0.03)


def test_slowest_mode_of_a_ring():
    time = np.linspace(0, 400e-9, 4001)
    values = 0.5 + 0.01 * np.exp(-time / 48e-9) * np.cos(2 * np.pi * 3.9e6 * time + 1.0)
    assert measure.slowest_mode(time, values, 20e-9, 400e-9) == pytest.approx(48e-9, rel=0.03)


def test_slowest_mode_of_a_constant_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(WaveformError):
        measure.slowest_mode(time, np.full_like(time, 0.4), 20e-9, 400e-9)


def write_pair(folder, tables, step=5):
    for name, table in zip(("pos", "neg"), tables):
        names = ["time", "pin", "iport", "ifi", "ifq", "rfp", "rfn", "psupply", "isurplus", "balx"]
        columns = {**table, "rfp": 0.2 + 0.5 * table["pin"], "rfn": 0.5 - 0.5 * table["pin"],
                   "psupply": np.full_like(table["time"], 7e-3), "isurplus": np.full_like(table["time"], 1e-6)}
        data = np.column_stack([columns[key][::step] for key in names])
        np.savetxt(folder / f"rx_{name}.txt", data, header=" ".join(names), comments="", fmt="%.10g")


def test_rx_prints_the_settled_balance_at_the_middle_channel(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    write_pair(tmp_path, iq_pair(step=2e-12))
    measure.rx(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iq_phase_deg"]) == pytest.approx(93.0, abs=0.1)
    assert float(printed["iq_gain_balance_db"]) == pytest.approx(0.5, abs=0.02)
    assert float(printed["iq_phase_shift_deg"]) < 0.5
    assert float(printed["supply_mw"]) == pytest.approx(7.0, abs=1e-6)


def test_rx_middle_channel_too_short_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    write_pair(tmp_path, iq_pair(stop=100e-9, step=2e-12))
    with pytest.raises(WaveformError):
        measure.rx(tmp_path)


def test_rx_edge_channel_has_no_balance(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_FRF", "2.4e9")
    positive, negative = iq_pair(stop=100e-9, step=2e-12)
    write_pair(tmp_path, [{**table, "pin": table["pin"] * 0 + np.sign(table["pin"][1]) * 0
                           + (1 if index == 0 else -1) * 1e-3 * np.cos(2 * np.pi * 2.4e9 * table["time"])}
                          for index, table in enumerate((positive, negative))])
    measure.rx(tmp_path)
    assert "iq_phase_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["empty_waveform.txt", "garbled_waveform.txt", "short_line_waveform.txt"])
def test_rx_with_a_bad_file_fails(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    write_pair(tmp_path, iq_pair(stop=100e-9, step=2e-12))
    shutil.copy(CASES / case, tmp_path / "rx_neg.txt")
    with pytest.raises(WaveformError):
        measure.rx(tmp_path)


def test_rx_without_the_balance_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    tables = [{key: value for key, value in table.items() if key != "balx"} for table in iq_pair(step=2e-12)]
    for name, table in zip(("pos", "neg"), tables):
        names = ["time", "pin", "iport", "ifi", "ifq"]
        np.savetxt(tmp_path / f"rx_{name}.txt", np.column_stack([table[key][::5] for key in names]),
                   header=" ".join(names), comments="", fmt="%.10g")
    with pytest.raises(WaveformError):
        measure.rx(tmp_path)
