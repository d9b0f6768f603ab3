# ============================================================================
# test_measure.py : receive, wake and main figures on made-up waveforms
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from blixer import measure
from blixer.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

F_RF = 2.44e9
F_LO = F_RF - 2e6


def receive_table(gain_i=10.0, gain_q=10.0, quadrature=-90.0, load=50.0, stop=260e-9):
    """A receive run: 1 mV at the pin into a given load, I and Q at the IF with given gains."""
    time = np.arange(0, stop, 1e-12)
    pin = 1e-3 * np.cos(2 * np.pi * F_RF * time) + 2e-3 * np.cos(2 * np.pi * F_LO * time)
    current = 1e-3 / load * np.cos(2 * np.pi * F_RF * time)
    phase = 2 * np.pi * 2e6 * time
    return {"time": time, "pin": pin, "iport": current,
            "ifi": 1e-3 * gain_i * np.cos(phase) + 0.004,
            "ifq": 1e-3 * gain_q * np.cos(phase + np.radians(quadrature)) - 0.002}


def test_gain_of_known_signal():
    found = measure.conversion(receive_table(gain_i=10.0, gain_q=20.0), F_RF, 50e-9, 250e-9)
    assert found["gain_i_db"] == pytest.approx(20.0, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(26.02, abs=0.01)
    assert found["offset_i_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["offset_q_mv"] == pytest.approx(-2.0, abs=0.01)


def test_i_and_q_swapped():
    table = receive_table(gain_i=10.0, gain_q=20.0)
    swapped = dict(table, ifi=table["ifq"], ifq=table["ifi"])
    straight = measure.conversion(table, F_RF, 50e-9, 250e-9)
    crossed = measure.conversion(swapped, F_RF, 50e-9, 250e-9)
    assert crossed["gain_i_db"] == pytest.approx(straight["gain_q_db"], abs=0.01)
    assert crossed["gain_q_db"] == pytest.approx(straight["gain_i_db"], abs=0.01)
    assert straight["iq_phase_deg"] == pytest.approx(-90, abs=0.1)
    assert crossed["iq_phase_deg"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("load, expected", [(50.0, None), (100.0, 20 * np.log10(1 / 3)), (25.0, 20 * np.log10(1 / 3))])
def test_s11_of_known_loads(load, expected):
    found = measure.conversion(receive_table(load=load), F_RF, 50e-9, 250e-9)
    if expected is None:
        assert found["s11_db"] < -60
    else:
        assert found["s11_db"] == pytest.approx(expected, abs=0.01)


def test_receive_without_tone_fails():
    table = receive_table()
    table["pin"] = np.zeros_like(table["pin"])
    table["iport"] = np.zeros_like(table["iport"])
    with pytest.raises(WaveformError):
        measure.conversion(table, F_RF, 50e-9, 250e-9)


def reversed_pair(gain_i=10.0, gain_q=20.0, quadrature=-90.0, load=50.0, stop=110e-9):
    """Two receive runs, tone of each sign, on a baseline that settles, drifts and carries LO ripple."""
    time = np.arange(0, stop, 1e-12)
    baseline = 0.03 * np.exp(-time / 20e-9) + 0.005 * time / stop + 0.02 * np.cos(2 * np.pi * F_LO * time + 0.4)
    leak = 2e-3 * np.cos(2 * np.pi * F_LO * time)
    phase = 2 * np.pi * 2e6 * time + 0.3
    tables = []
    for sign in (1, -1):
        tables.append({"time": time,
                       "pin": sign * 1e-3 * np.cos(2 * np.pi * F_RF * time) + leak,
                       "iport": sign * 1e-3 / load * np.cos(2 * np.pi * F_RF * time),
                       "ifi": sign * 1e-3 * gain_i * np.cos(phase) + baseline + 0.004,
                       "ifq": sign * 1e-3 * gain_q * np.cos(phase + np.radians(quadrature)) + baseline - 0.002})
    return tables


def test_reversed_pair_gain_on_a_drifting_rippled_baseline():
    pair = reversed_pair(gain_i=10.0, gain_q=20.0)
    found = measure.reversed_conversion(*pair, F_RF, 50e-9, 110e-9)
    assert found["gain_i_db"] == pytest.approx(20.0, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(26.02, abs=0.01)
    assert found["s11_db"] < -60
    balance = measure.iq_balance(*pair, F_RF, 50e-9, 110e-9)
    assert balance["iq_gain_balance_db"] == pytest.approx(-6.02, abs=0.01)
    assert balance["iq_phase_deg"] == pytest.approx(-90, abs=0.1)


def test_reversed_pair_offset_without_the_tone():
    time = np.arange(0, 80e-9, 1e-12)
    phase = 2 * np.pi * 2e6 * time + 0.3
    ripple = 0.02 * np.cos(2 * np.pi * F_LO * time)
    positive, negative = ({"time": time, "ifi": sign * 0.01 * np.cos(phase) + ripple + 0.004,
                           "ifq": sign * 0.01 * np.sin(phase) - ripple - 0.002} for sign in (1, -1))
    found = measure.reversed_offset(positive, negative, 40e-9, 80e-9)
    assert found["offset_i_mv"] == pytest.approx(4.0, abs=0.05)
    assert found["offset_q_mv"] == pytest.approx(-2.0, abs=0.05)


def test_reversed_pair_offset_with_the_same_tone_twice_is_off():
    time = np.arange(0, 80e-9, 1e-12)
    table = {"time": time, "ifi": 0.01 * np.cos(2 * np.pi * 2e6 * time + 0.3) + 0.004, "ifq": np.zeros_like(time)}
    found = measure.reversed_offset(table, table, 40e-9, 80e-9)
    assert abs(found["offset_i_mv"] - 4.0) > 1.0


def test_reversed_pair_offset_of_an_empty_window_fails():
    positive, negative = reversed_pair(stop=70e-9)
    with pytest.raises(WaveformError):
        measure.reversed_offset(positive, negative, 75e-9, 80e-9)


def test_reversed_pair_i_and_q_swapped():
    positive, negative = reversed_pair(gain_i=10.0, gain_q=20.0)
    swap = lambda table: dict(table, ifi=table["ifq"], ifq=table["ifi"])
    found = measure.reversed_conversion(swap(positive), swap(negative), F_RF, 50e-9, 110e-9)
    assert found["gain_i_db"] == pytest.approx(26.02, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20.0, abs=0.01)
    assert measure.iq_balance(swap(positive), swap(negative), F_RF, 50e-9, 110e-9)["iq_phase_deg"] == pytest.approx(90, abs=0.1)


def test_reversed_pair_s11_of_a_known_load():
    found = measure.reversed_conversion(*reversed_pair(load=100.0), F_RF, 50e-9, 110e-9)
    assert found["s11_db"] == pytest.approx(20 * np.log10(1 / 3), abs=0.01)


def test_reversed_pair_with_the_same_sign_twice_fails():
    positive, _ = reversed_pair()
    with pytest.raises(WaveformError):
        measure.reversed_conversion(positive, positive, F_RF, 50e-9, 110e-9)


@pytest.mark.parametrize("load, expected", [(100.0, 20 * np.log10(1 / 3)), (25.0, 20 * np.log10(1 / 3)), (75.0, 20 * np.log10(0.2))])
def test_match_of_known_loads(load, expected):
    positive, negative = reversed_pair(load=load, stop=70e-9)
    assert measure.reflection(positive, negative, F_RF, 49e-9, 69e-9) == pytest.approx(expected, abs=0.01)


def test_match_with_the_same_sign_twice_fails():
    positive, _ = reversed_pair(stop=70e-9)
    with pytest.raises(WaveformError):
        measure.reflection(positive, positive, F_RF, 49e-9, 69e-9)


def test_match_without_its_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    with pytest.raises(WaveformError):
        measure.match(tmp_path)


def test_rx_without_a_channel_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    with pytest.raises(WaveformError):
        measure.rx(tmp_path)


def test_rx_without_its_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    with pytest.raises(WaveformError):
        measure.rx(tmp_path)


def steps(time, edges, vdd=1.2):
    """0 before the first edge time, vdd after it, 0 again after the second, and so on, with 100 ps ramps."""
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 100e-12, 0, 1)
        level = level + (ramp if number % 2 == 0 else -ramp)
    return vdd * level


def test_ready_time_after_the_last_enable_rise():
    time = np.arange(0, 1.2e-6, 0.1e-9)
    table = {"time": time, "enable": steps(time, [20e-9, 380e-9, 420e-9]), "ready": steps(time, [994e-9])}
    enable, ready = measure.ready_time(table, 1.2)
    assert enable == pytest.approx(420.05e-9, abs=0.1e-9)
    assert (ready - enable) * 1e9 == pytest.approx(574, abs=0.2)


def test_ready_before_a_later_enable_fall_does_not_count():
    time = np.arange(0, 1.2e-6, 0.1e-9)
    table = {"time": time, "enable": steps(time, [20e-9, 700e-9]), "ready": steps(time, [614e-9, 700e-9])}
    enable, ready = measure.ready_time(table, 1.2)
    assert (ready - enable) * 1e9 == pytest.approx(594, abs=0.2)


def test_ready_that_never_rises():
    time = np.arange(0, 1e-6, 1e-9)
    table = {"time": time, "enable": steps(time, [20e-9]), "ready": np.zeros_like(time)}
    assert measure.ready_time(table, 1.2)[1] is None


@pytest.mark.parametrize("error_a, error_b", [(1.0, 3.0), (3.0, 1.0)])
def test_bias_error_picks_the_worst_in_both_orders(error_a, error_b):
    time = np.linspace(0, 1e-6, 1001)
    settling = time < 0.6e-6
    table = {"time": time,
             "ib_a": 1e-4 * np.where(settling, 1 - error_a / 100, 1.0),
             "ib_b": 2e-3 * np.where(settling, 1 + error_b / 100, 1.0)}
    name, error, _ = measure.bias_error(table, 0.5e-6, 0.9e-6, 1e-6, ["ib_a", "ib_b"])
    assert error == pytest.approx(3.0, abs=1e-6)
    assert name == ("ib_b" if error_b > error_a else "ib_a")


def test_report_refuses_a_missing_value(capsys):
    with pytest.raises(WaveformError):
        measure.report({"gain_db": float("nan")})


# Noise
def test_noise_lines_keep_device_totals():
    found = measure.noise_lines(CASES / "noise_print.txt")
    assert set(found) == {"onoise_r.xboard.rport", "onoise_n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos",
                          "onoise_n.xdut.xload_i.xrl1.nr1"}


def test_noise_groups_and_figure():
    groups = measure.noise_groups(measure.noise_lines(CASES / "noise_print.txt"))
    assert groups["source"] == pytest.approx(9e-18)
    assert groups["rf"] == pytest.approx(9e-18)
    assert groups["if"] == pytest.approx(16e-18)
    # RF side as large as the source: F = 1 + pi^2/8, IF side nil.
    figure = measure.noise_figure(groups, {"source": 1.0, "rf": 0.0, "if": 0.0}, 10.0, 300.0)
    assert figure["nf_dsb_db"] == pytest.approx(10 * np.log10(1 + np.pi ** 2 / 8), abs=1e-6)
    # IF side equal to the matched source over both sidebands through a gain of 10: F doubles.
    both_sidebands = 2 * 100 * 1.380649e-23 * 300.0 * 50
    figure = measure.noise_figure({"source": 1.0, "rf": 0.0, "if": 0.0}, {"if": both_sidebands}, 10.0, 300.0)
    assert figure["nf_dsb_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_noiseless_receiver_gives_zero_db():
    figure = measure.noise_figure({"source": 1e-18, "rf": 0.0}, {"if": 0.0}, 10.0, 300.0)
    assert figure["nf_dsb_db"] == 0.0


def test_known_resistor_share():
    # 1.2 kohm at the output with unit gain, receiver gain 20 dB, 300 K:
    # 4kT 1200 against 2 x 100 x kT 50 is 0.48 units.
    lines = {"onoise_r.xboard.rport": 1e-9, "onoise_n.xdut.xload_i.xrfp.nr1": np.sqrt(4 * 1.380649e-23 * 300.0 * 1200)}
    groups = measure.noise_groups(lines, "if")
    figure = measure.noise_figure({"source": 1.0, "rf": 0.0}, groups, 10.0, 300.0)
    assert figure["if_side_units"] == pytest.approx(0.48, rel=1e-6)
    assert figure["nf_dsb_db"] == pytest.approx(10 * np.log10(1.48), abs=1e-6)


def test_every_receiver_device_counts_in_the_if_side_run():
    lines = {"onoise_r.xboard.rport": 1e-9, "onoise_n.xdut.xbias.xmp1.nsg13_lv_pmos": 2e-9,
             "onoise_n.xdut.xload_q.xm1p.nsg13_lv_pmos": 3e-9, "onoise_r.xlo.rlo0": 5e-9}
    groups = measure.noise_groups(lines, "if")
    assert groups["if"] == pytest.approx(13e-18)
    assert groups["bench"] == pytest.approx(25e-18)


@pytest.mark.parametrize("first, second", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_largest_contributors_in_both_orders(first, second):
    rf_lines = {"onoise_r.xboard.rport": 1e-9, "onoise_n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos": 1e-11}
    if_lines = {"onoise_n.xdut.xload_i.xm1p.nsg13_lv_pmos": first, "onoise_n.xdut.xload_i.xm1n.nsg13_lv_pmos": second}
    found = measure.largest(rf_lines, if_lines, 10.0, 300.0, count=2)
    names = [name for name, _, _ in found]
    assert names[0].endswith("xm1n.nsg13_lv_pmos" if second > first else "xm1p.nsg13_lv_pmos")
    assert found[0][2] == pytest.approx(9e-18 / (2 * 100 * 1.380649e-23 * 300.0 * 50), rel=1e-6)


def test_bench_lo_resistors_are_left_out(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "noise_print.txt").read_text() + "onoise_r.xlo.rlo0 = 5e-9\n")
    groups = measure.noise_groups(measure.noise_lines(path))
    assert groups["bench"] == pytest.approx(25e-18)
    assert groups["rf"] == pytest.approx(9e-18)


def test_noise_of_an_unknown_device_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "noise_print.txt").read_text() + "onoise_n.xdut.xmystery.nr1 = 1e-9\n")
    with pytest.raises(WaveformError):
        measure.noise_groups(measure.noise_lines(path))


def test_noise_without_a_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        measure.noise_lines(tmp_path / "absent.txt")


# Whole function
def main_table(ready_at=800e-9, tone_on=1000e-9, residual=(1.5e-3, -2.5e-3), gain_i=10.0, gain_q=20.0, stop=1100e-9):
    """A main run: enable with a restart, ready, a stretch with no tone, then a tone after tone_on."""
    time = np.concatenate([np.arange(0, tone_on, 0.1e-9), np.arange(tone_on, stop, 1e-12)])
    after = time >= tone_on
    source = np.where(after, 2e-3 * np.sin(2 * np.pi * F_RF * (time - tone_on)), 0.0)
    phase = 2 * np.pi * 2e6 * (time - tone_on) + 0.5
    ripple = 0.01 * np.cos(2 * np.pi * F_LO * time)
    settle = np.where(time < 300e-9, 1.5, 1.0)
    return {"time": time, "tone": source, "pin": 0.5 * source, "iport": source / 100,
            "ifi": residual[0] + ripple + np.where(after, 1e-3 * gain_i * np.cos(phase), 0.0),
            "ifq": residual[1] - ripple + np.where(after, 1e-3 * gain_q * np.sin(phase), 0.0),
            "enable": steps(time, [10e-9, 110e-9, 150e-9]), "ready": steps(time, [ready_at]),
            "clk": np.zeros_like(time), "cmp_clk_en": np.zeros_like(time),
            "cmpi": np.zeros_like(time), "cmpq": np.zeros_like(time),
            "ib_cs": 2.2e-3 * settle, "ib_cg": np.full_like(time, 2.0e-3)}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found


def test_main_gain_residual_and_ready(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(main_table().values())), header=" ".join(main_table()), comments="")
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    measure.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["t_ready_ns"] == [pytest.approx(650, abs=0.2)]
    assert found["residual_i_mv"] == [pytest.approx(1.5, abs=0.05)]
    assert found["residual_q_mv"] == [pytest.approx(-2.5, abs=0.05)]
    assert found["bias_error_pct"] == [pytest.approx(0, abs=1e-6)]
    assert sorted(found["gain_db"]) == [pytest.approx(20.0, abs=0.05), pytest.approx(26.02, abs=0.05)]


def test_main_gain_after_the_tone_start_transient(tmp_path, monkeypatch, capsys):
    table = main_table()
    start = np.where(table["time"] >= 1000e-9, np.exp(-(table["time"] - 1000e-9) / 12e-9), 0.0)
    table["ifi"] = table["ifi"] + 5e-3 * start
    table["ifq"] = table["ifq"] - 5e-3 * start
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(table.values())), header=" ".join(table), comments="")
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    measure.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert sorted(found["gain_db"]) == [pytest.approx(20.0, abs=0.1), pytest.approx(26.02, abs=0.1)]


def test_main_bias_error_at_ready():
    table = main_table()
    name, error, _ = measure.bias_error(table, 250e-9, 1080e-9, 1100e-9, ["ib_cs", "ib_cg"])
    assert (name, error) == ("ib_cs", pytest.approx(50, abs=1e-6))


def test_main_tone_before_the_stretch_fails(tmp_path):
    table = main_table(ready_at=990e-9)
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(table.values())), header=" ".join(table), comments="")
    with pytest.raises(WaveformError):
        measure.main(tmp_path)


def test_main_large_residual_gives_no_gain(tmp_path, capsys):
    table = main_table(residual=(1.5e-3, 6e-3))
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(table.values())), header=" ".join(table), comments="")
    measure.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert "gain_db" not in found and "t_ready_ns" not in found
    assert found["residual_q_mv"] == [pytest.approx(6.0, abs=0.05)]


def test_main_without_its_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        measure.main(tmp_path)
