# ============================================================================
# test_model_bench.py : reading the model bench's block runs
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from blixer import model_bench
from blixer.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_result_lines():
    text = "noise\nRESULT gm_cg 0.0186\nRESULT z11 p 39.5 -23.7\nRESULT ac 1e4 -59.5 0.39 8e-4 1e-7\nRESULT ac 1e5 -59.2 3.9 8e-4 1e-6\n"
    found = model_bench.results(text)
    assert found["gm_cg"] == [[0.0186]]
    assert found["z11_p"] == [[39.5, -23.7]]
    assert len(found["ac"]) == 2 and found["ac"][1][0] == 1e5


@pytest.mark.parametrize("text", ["RESULT gm_cg\n", "RESULT gm_cg 1.0 nan\n", "RESULT gm_cg 1.0 x\n", "nothing here\n", ""])
def test_garbled_or_missing_results_fail(text):
    with pytest.raises(WaveformError):
        model_bench.results(text)


def test_one_value():
    found = model_bench.results("RESULT pad 1.03 -0.43\nRESULT vcm 0.35\nRESULT vcm 0.36\n")
    assert model_bench.one(found, "pad", 2) == [1.03, -0.43]
    with pytest.raises(WaveformError):
        model_bench.one(found, "vcm")
    with pytest.raises(WaveformError):
        model_bench.one(found, "gm_cs")


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text())
    text = model_bench.mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text and "dio_tt_mismatch" not in text
    assert "seed=7 " in text and "seed=1" not in text
    header.write_text("* nokit\n.option reltol=1e-3\n")
    with pytest.raises(WaveformError):
        model_bench.mismatch_header(header, 7)


def _write_pair(folder, case, pin, current_i, current_q, step=0.0):
    """Two runs of the core with the tone's sign reversed: a pin tone and IF currents of known phasors."""
    time = np.linspace(0, 40e-9, 8001)
    for name, sign in (("pos", 1), ("neg", -1)):
        tone = sign * np.cos(2 * np.pi * 2.44e9 * time)
        ripple = 1e-6 * np.cos(2 * np.pi * 2.438e9 * time)
        columns = {
            "time": time,
            "pin": 2e-3 * tone + ripple,
            "pad": 2e-3 * tone,
            "ii": sign * 2e-3 * abs(current_i) * np.cos(2 * np.pi * 2e6 * time + np.angle(current_i)) + sign * step + 5e-6,
            "iq": sign * 2e-3 * abs(current_q) * np.cos(2 * np.pi * 2e6 * time + np.angle(current_q)) - 3e-6,
        }
        lines = [" ".join(columns)] + [" ".join(f"{columns[key][k]:.9e}" for key in columns) for k in range(time.size)]
        (folder / f"core_{case}_{name}.txt").write_text("\n".join(lines) + "\n")


def test_core_parameters_known_norton(tmp_path):
    # short-circuit current 15 mS; with 200 ohm across the pair a source of 600 ohm keeps 0.75 of it
    held, source = 15e-3, 600.0
    loaded = held * source / (source + 2 * model_bench.LOAD)
    _write_pair(tmp_path, "tone", 1.0, held, held * 0.5j)
    _write_pair(tmp_path, "load", 1.0, loaded, loaded * 0.9 * 0.5j)
    # a 10 mV step that draws 50 uA: 2 * 10 mV / (2 * 50 uA) = 200 ohm
    _write_pair(tmp_path, "step", 1.0, 0.0, 0.0, step=50e-6)
    found = model_bench.core_parameters(tmp_path)
    assert abs(complex(*found["g_mix_i"])) == pytest.approx(held, rel=1e-3)
    assert abs(complex(*found["z_if_i"])) == pytest.approx(source, rel=1e-2)
    # Q: half the current held, and 0.9 of that loaded, which is a lower source impedance
    assert abs(complex(*found["g_mix_q"])) == pytest.approx(held / 2, rel=1e-3)
    assert abs(complex(*found["z_if_q"])) < abs(complex(*found["z_if_i"]))
    assert found["z_dc"] == pytest.approx(200.0, rel=1e-3)


def test_core_parameters_missing_run_fails(tmp_path):
    _write_pair(tmp_path, "tone", 1.0, 15e-3, 15e-3j)
    _write_pair(tmp_path, "step", 1.0, 0.0, 0.0, step=50e-6)
    with pytest.raises(WaveformError):
        model_bench.core_parameters(tmp_path)


def test_if_parameters():
    rows = []
    for frequency in np.logspace(4, 10, 121):
        admittance = 1 / 1200 + 2j * np.pi * frequency * 2e-12
        gain = -60 / (1 + 1j * frequency / 1.5e6)
        rows.append([frequency, gain.real, gain.imag, admittance.real, admittance.imag])
    found = {"ac": rows, "dac_p_16": [[-14.24e-6]], "dac_n_16": [[-15.66e-6]], "dac_p_17": [[-13.29e-6]],
             "dac_n_17": [[-16.61e-6]], "output_noise": [[3e-8]]}
    parameters = model_bench.if_parameters(found)
    assert parameters["r_f"] == pytest.approx(1200, rel=1e-3)
    assert parameters["c_f"] == pytest.approx(2e-12, rel=1e-3)
    assert parameters["i_unit"] == pytest.approx(0.95e-6, rel=1e-3)
    assert parameters["amplifier_noise_v2"] == pytest.approx(9e-16)
    found["ac"] = rows[:5]
    with pytest.raises(WaveformError):
        model_bench.if_parameters(found)


class _Finished:
    """A finished run, as subprocess.Popen gives it."""

    def wait(self):
        return 0


def _write_rx(folder, stop, gain_i_db, gain_q_db, early_db=0.0):
    """A reversed rx pair at 2.440 GHz whose IF gains are off by early_db before 100 ns."""
    time = np.linspace(0, stop, int(round(stop / 5e-12)) + 1)
    f_lo = model_bench.F_RF - 2e6
    for name, sign in (("pos", 1), ("neg", -1)):
        pin = sign * 1e-3 * np.cos(2 * np.pi * model_bench.F_RF * time)
        scale = np.where(time < 100e-9, 10 ** (early_db / 20), 1.0)
        ifi = sign * 1e-3 * 10 ** (gain_i_db / 20) * scale * np.cos(2 * np.pi * 2e6 * time) + 3e-3
        ifq = sign * 1e-3 * 10 ** (gain_q_db / 20) * scale * np.sin(2 * np.pi * 2e6 * time) - 2e-3
        iport = pin / 50.0
        rows = np.column_stack([time, pin, iport, ifi, ifq])
        header = "time pin iport ifi ifq"
        np.savetxt(folder / f"rx_{name}.txt", rows, header=header, comments="")
    for name in ("pos", "neg"):
        (folder / f"rx_{name}.log").write_text("done\n")


def test_transistor_gain_reads_the_settled_window(tmp_path):
    _write_rx(tmp_path, 340e-9, 25.2, 24.9, early_db=0.5)
    found = model_bench.transistor_gain(tmp_path, {"pos": _Finished(), "neg": _Finished()})
    assert found["gain_i_db"] == pytest.approx(25.2, abs=0.02)
    assert found["gain_q_db"] == pytest.approx(24.9, abs=0.02)


def test_transistor_gain_of_a_short_run_fails(tmp_path):
    _write_rx(tmp_path, 80e-9, 25.2, 24.9)
    with pytest.raises(WaveformError):
        model_bench.transistor_gain(tmp_path, {"pos": _Finished(), "neg": _Finished()})


def test_bench_deck_takes_the_corners_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    text = model_bench.bench_deck("main", header, tmp_path / "cells.spice", [("standin", 0)])
    lines = [line.strip() for line in text.splitlines()]
    supplies = [number for number, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line)]
    assert lines[supplies[-1]] == ".param vdd=1.08"
    assert ".param standin=0" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_bench_deck_without_a_corner_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n")
    with pytest.raises(WaveformError):
        model_bench.bench_deck("main", header, tmp_path / "cells.spice")


def _mute_found(i_step, q_step, muted_scale=1.0):
    """core_mute's ten cases: held unmuted and muted, then steps of known current on I and on Q, unmuted and muted."""
    rows = [[1, 2e-6, -1e-6], [2, 3e-6, -4e-6]]
    for first, scale in ((3, 1.0), (7, muted_scale)):
        rows += [[first, scale * i_step, 7e-6], [first + 1, -scale * i_step, 7e-6],
                 [first + 2, -5e-6, scale * q_step], [first + 3, -5e-6, -scale * q_step]]
    return {"case": rows}


def test_mute_resistances_known_answer():
    # 20 mV across the pair draws 2 x 1e-4 A: 100 ohm; Q 2 x 5e-5 A: 200 ohm; muted draws 25% more
    found = model_bench.mute_resistances(_mute_found(1e-4, 5e-5, muted_scale=1.25))
    assert found["z_dc_i_unmuted"] == pytest.approx(100.0)
    assert found["z_dc_q_unmuted"] == pytest.approx(200.0)
    assert found["z_dc_i_muted"] == pytest.approx(80.0)
    assert found["z_dc_q_muted"] == pytest.approx(160.0)


@pytest.mark.parametrize("i_step, q_step", [(-1e-4, 5e-5), (1e-4, 0.0)])
def test_mute_step_of_the_wrong_sign_or_none_fails(i_step, q_step):
    with pytest.raises(WaveformError):
        model_bench.mute_resistances(_mute_found(i_step, q_step))


@pytest.mark.parametrize("rows", [[[1, 1e-6, 2e-6]], [[1, 1e-6, 2e-6], [1, 1e-6, 2e-6]], [[1, 1e-6], [2, 1e-6, 2e-6]]])
def test_mute_cases_missing_repeated_or_short_fail(rows):
    with pytest.raises(WaveformError):
        model_bench.mute_cases({"case": rows}, 2, "core_mute_1")


def test_mute_cases_by_number():
    cases = model_bench.mute_cases({"case": [[2, 3e-6, -4e-6], [1, 2e-6, -1e-6]]}, 2, "core_mute_1")
    assert cases[1] == (2e-6, -1e-6) and cases[2] == (3e-6, -4e-6)


class _Ended:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def test_finished_deck_keeps_stderr_notes_out_of_results(tmp_path):
    (tmp_path / "rf.out").write_text("RESULT id_cg 2.0e-3\nRESULT id_cs -2.2e-3\n")
    (tmp_path / "rf.err").write_text("Note: Starting dynamic gmin stepping\n")
    found = model_bench.finish_deck(tmp_path, "rf", _Ended(0))
    assert found["id_cg"] == [[2.0e-3]] and found["id_cs"] == [[-2.2e-3]]
    assert "gmin" in (tmp_path / "rf.log").read_text()
    with pytest.raises(WaveformError):
        model_bench.finish_deck(tmp_path, "rf", _Ended(1))
    (tmp_path / "rf.err").write_text("Error: no such vector ii\n")
    with pytest.raises(WaveformError):
        model_bench.finish_deck(tmp_path, "rf", _Ended(0))


def test_polarity_decks_keep_one_polarity_each():
    text = (model_bench.ROOT / "benches" / "rx.sp").read_text()
    for polarity in ("pos", "neg"):
        deck = model_bench.polarity_deck(text, polarity)
        assert re.search(rf"^foreach polarity {polarity}$", deck, re.M)
        assert "foreach polarity pos neg" not in deck
        assert deck.replace(f"foreach polarity {polarity}", "foreach polarity pos neg") == text


def test_polarity_deck_without_its_loop_fails():
    with pytest.raises(WaveformError):
        model_bench.polarity_deck("tran 7p 340n\n", "pos")


def test_failed_polarity_run_fails(tmp_path):
    _write_rx(tmp_path, 340e-9, 25.2, 24.9)
    (tmp_path / "rx_neg.log").write_text("Error: timestep too small\n")
    with pytest.raises(WaveformError, match="rx_neg"):
        model_bench.transistor_gain(tmp_path, {"pos": _Finished(), "neg": _Finished()})
