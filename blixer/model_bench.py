# ============================================================================
# model_bench.py : block runs that give the model its parameters
# ============================================================================
"""Command bench `model`: block runs at the corner, the model from them, and one transistor rx run beside it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import IQ_LENGTH, IQ_START, reversed_conversion
from .waveform import WaveformError, column, read_table, reversed_phasors

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"undefined|could not find|unknown (subckt|parameter)", re.I | re.M)
F_RF = 2.44e9
F_LO = F_RF - model.F_IF
CORE_WINDOW = (20e-9, 40e-9)     # core_running: after the LO's blend and the tone's start
LOAD = 100.0                      # core_running: ohms between each mixer node and its holding source
STEP = 10e-3                      # core_running: differential step across the I pair
MISMATCH_SAMPLES = 8              # LO-buffer runs, each its own draw
STROBE_DELAY = 93.75e-9           # from a held trial code to its strobe in the calibration logic
COMPARATOR_FILTER = 0.1e-12       # the comparator's last filter section (spice/comparator.sp), whose kT/C it decides on


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def start_deck(folder, name, header, netlist, files, changes=()):
    """Write one block deck, its named .params changed, and start ngspice on it."""
    lines = [f"* model block run {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in files]
    lines += [f".param {param}={value:g}" for param, value in changes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    # Apart, so that ngspice's notes on stderr never land inside a RESULT line
    with (folder / f"{name}.out").open("w") as out, (folder / f"{name}.err").open("w") as err:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)


def finish_deck(folder, name, run, results_needed=True):
    """Wait for a started block deck; the RESULT lines of its log, which is its output then its errors."""
    code = run.wait()
    log = "".join((folder / f"{name}.{part}").read_text(errors="replace") for part in ("out", "err"))
    (folder / f"{name}.log").write_text(log)
    if code != 0 or FAILURE.search(log):
        raise WaveformError(f"ngspice failed on the block run {name}; see {folder / (name + '.log')}")
    return results(log, name) if results_needed else log


def run_deck(folder, name, header, netlist, files, results_needed=True, changes=()):
    """Write and run one block deck, its named .params changed; the RESULT lines of its log."""
    return finish_deck(folder, name, start_deck(folder, name, header, netlist, files, changes), results_needed)


def results(text, name=""):
    """{key: [[numbers] for each line]} from the RESULT lines that a block run echoes.

    A line is RESULT, one or more words that make the key, then numbers.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        words = line.split()[1:]
        count = next((index for index, word in enumerate(words) if _number(word) is not None), len(words))
        key, numbers = "_".join(words[:count]), [_number(word) for word in words[count:]]
        if not key or not numbers or None in numbers:
            raise WaveformError(f"{name}: unreadable result line: {line.strip()}")
        found.setdefault(key, []).append(numbers)
    if not found:
        raise WaveformError(f"{name}: the block run printed no results")
    return found


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def one(found, key, count=1):
    rows = found.get(key)
    if not rows or len(rows) != 1 or len(rows[0]) != count:
        raise WaveformError(f"the block runs gave no single {key}")
    return rows[0][0] if count == 1 else rows[0]


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    text = Path(header).read_text()
    text, count = re.subn(r"^(\.lib\s+\S+\s+(mos|res|cap)_\w+?)(\s*)$", r"\1_mismatch\3", text, flags=re.M)
    if count < 3:
        raise WaveformError(f"{header}: no MOS, resistor and capacitor sections to draw mismatch from")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise WaveformError(f"{header}: no seed option")
    return text


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------
def rf_parameters(found):
    parameters = {name: one(found, name) for name in ("gm_cg", "gmb_cg", "gds_cg", "id_cg", "gm_cs", "gds_cs", "id_cs")}
    parameters["pad"] = one(found, "pad", 2)
    parameters["gate"] = one(found, "gate", 2)
    for side in ("p", "n"):
        parameters[f"two_port_{side}"] = {name: one(found, f"{name}_{side}", 2) for name in ("z11", "z12", "z21", "z22")}
    if not parameters["gm_cg"] > 0 or not abs(parameters["gm_cs"]) > 0:
        raise WaveformError("the LNA's transconductors carry no gain at the operating point")
    parameters["gm_cs"] = abs(parameters["gm_cs"])
    return parameters


def if_parameters(found):
    """R_F, C_F, the amplifier's loaded gain against frequency and the DAC's unit current."""
    table = np.array(found.get("ac", []))
    if table.ndim != 2 or table.shape[0] < 20 or table.shape[1] != 5:
        raise WaveformError("the IF block run gave no frequency table")
    frequency = table[:, 0]
    admittance = table[:, 3] + 1j * table[:, 4]
    low = np.argmin(frequency)
    mid = np.argmin(abs(np.log10(frequency / 10e6)))
    r_f = 1 / admittance[low].real
    c_f = admittance[mid].imag / (2 * math.pi * frequency[mid])
    # A set LSB steers its unit from the p node to the n node
    unit = 0.5 * ((one(found, "dac_n_17") - one(found, "dac_n_16")) - (one(found, "dac_p_17") - one(found, "dac_p_16")))
    if not (r_f > 0 and c_f > 0):
        raise WaveformError(f"the feedback network reads R_F {r_f:.4g} ohm, C_F {c_f:.4g} F")
    if not abs(unit) > 0:
        raise WaveformError("the trim DAC's LSB moves no current")
    noise = one(found, "output_noise")
    if not noise > 0:
        raise WaveformError("the IF block run gave no output noise")
    return {"r_f": float(r_f), "c_f": float(c_f), "i_unit": abs(float(unit)), "amplifier_noise_v2": noise ** 2,
            "amplifier": [[float(f), float(re_), float(im)] for f, re_, im in table[:, :3]]}


def if_transfer(found):
    """The IF stage's DC transfer: [differential current into the mixer nodes, differential output], rising current."""
    rows = found.get("swing", [])
    if len(rows) < 21 or any(len(row) != 2 for row in rows):
        raise WaveformError("the IF swing run gave no transfer table")
    # the bench's source drives its current out of one node and into the other
    table = sorted([2 * current, voltage] for current, voltage in rows)
    slope = np.diff([row[1] for row in table]) / np.diff([row[0] for row in table])
    middle = len(table) // 2
    if not slope[middle] > 0:
        raise WaveformError("the IF stage's output does not rise with its input current")
    return table


def core_parameters(folder):
    """The core's conversion current and IF source impedances with the LO running, for each branch."""
    tables = {name: read_table(folder / f"core_{name}.txt") for name in
              ("step_pos", "step_neg", "tone_pos", "tone_neg", "load_pos", "load_neg")}
    start, stop = CORE_WINDOW
    found = {}
    for branch, name in (("i", "ii"), ("q", "iq")):
        step = {}
        for polarity in ("pos", "neg"):
            table = tables[f"step_{polarity}"]
            time = column(table, "time", f"core_step_{polarity}.txt")
            inside = (time >= start) & (time <= stop)
            step[polarity] = float(np.mean(column(table, name)[inside]))
        currents = {}
        for case in ("tone", "load"):
            pair = [(column(tables[f"{case}_{polarity}"], "time"), column(tables[f"{case}_{polarity}"], quantity))
                    for quantity in ("pin", name) for polarity in ("pos", "neg")]
            pin = reversed_phasors(pair[0], pair[1], [F_RF, F_LO], start, stop)[0]
            current = reversed_phasors(pair[2], pair[3], [model.F_IF, F_RF], start, stop)[0]
            if abs(pin) == 0:
                raise WaveformError("core_running: no tone at the pin")
            currents[case] = current / pin
        held, loaded = currents["tone"], currents["load"]
        if abs(held) <= abs(loaded) or abs(loaded) == 0:
            raise WaveformError(f"core_running: the {branch.upper()} load took no current off the held nodes")
        # Norton: the diff load 2 R takes i_load = i_held Z / (Z + 2 R)
        found[f"g_mix_{branch}"] = [held.real, held.imag]
        found[f"z_if_{branch}"] = _pair(2 * LOAD * loaded / (held - loaded))
        if branch == "i":
            difference = step["pos"] - step["neg"]
            if not difference > 0:
                raise WaveformError("core_running: the I step drew no current")
            found["z_dc"] = 2 * STEP / difference
    return found


def _pair(value):
    return [float(value.real), float(value.imag)]


def lo_sigma(folder, header, netlist):
    """Sigma of the pulse-width difference of opposite phases over the LO-buffer draws, in s."""
    differences = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        path = folder / f"lo_header_{seed}.spice"
        path.write_text(mismatch_header(header, seed))
        deck = folder / f"lo_buffers_{seed}.sp"
        deck.write_text(bench_deck("lo_mismatch", path, netlist))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"lo_buffers_{seed}.log").write_text(log)
        if done.returncode != 0 or FAILURE.search(log):
            raise WaveformError(f"ngspice failed on the LO-buffer draw {seed}")
        for name in ("pulse_diff_0_180_ps", "pulse_diff_90_270_ps"):
            match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
            if not match or _number(match[1]) is None:
                raise WaveformError(f"lo_buffers_{seed}: no {name}")
            differences.append(1e-12 * float(match[1]))
    return float(np.std(differences, ddof=1)), differences


def if_offset_sigma(folder, header, netlist, z_dc):
    """Sigma of the IF stages' own output offset over their draws, at the DC source resistance, in V."""
    offsets = []
    for seed in range(1, MISMATCH_SAMPLES // 2 + 1):
        path = folder / f"if_header_{seed}.spice"
        path.write_text(mismatch_header(header, 100 + seed))
        found = run_deck(folder, f"if_offset_{seed}", path, netlist, ["benches/model/if_offset.sp"],
                         changes=[("zs", z_dc / 2)])
        rows = found.get("offset", [])
        if len(rows) != 2:
            raise WaveformError(f"if_offset_{seed}: {len(rows)} of 2 stages gave an offset")
        offsets += [row[0] for row in rows]
    return float(np.std(offsets, ddof=1)), offsets


def mute_cases(found, count, name):
    """{case: (I current, Q current)} of a core_mute run, every case from 1 to count once."""
    rows = found.get("case", [])
    cases = {int(row[0]): (row[1], row[2]) for row in rows if len(row) == 3}
    if len(rows) != count or sorted(cases) != list(range(1, count + 1)):
        raise WaveformError(f"{name}: {len(rows)} cases, not cases 1 to {count} each once")
    return cases


def mute_resistances(found):
    """Each branch's DC source resistance with the LO running, unmuted and muted, from the steps of core_mute."""
    cases = mute_cases(found, 10, "core_mute")
    resistances = {}
    for state, first in (("unmuted", 3), ("muted", 7)):
        for index, branch in enumerate(("i", "q")):
            positive, negative = cases[first + 2 * index][index], cases[first + 2 * index + 1][index]
            if not positive - negative > 0:
                raise WaveformError(f"core_mute: the {branch.upper()} step drew no current {state}")
            resistances[f"z_dc_{branch}_{state}"] = 2 * STEP / (positive - negative)
    return resistances


def mute_currents(folder, header, netlist):
    """The DC current that the mute's release moves into each branch over the core's draws, in A.

    The draws are short runs of their own and run side by side.
    """
    runs = {}
    try:
        for seed in range(1, MISMATCH_SAMPLES + 1):
            path = folder / f"mute_header_{seed}.spice"
            path.write_text(mismatch_header(header, 200 + seed))
            runs[seed] = start_deck(folder, f"core_mute_{seed}", path, netlist,
                                    ["benches/common/surroundings.sp", "benches/model/core_mute.sp"])
        currents = []
        for seed, run in runs.items():
            cases = mute_cases(finish_deck(folder, f"core_mute_{seed}", run), 2, f"core_mute_{seed}")
            currents.append([cases[1][index] - cases[2][index] for index in range(2)])
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
                run.wait()
    return currents


def comparator_sigma(folder, header, netlist):
    """Sigma of the comparator's input offset over eight copies of one draw, in V."""
    path = folder / "comparator_header.spice"
    path.write_text(mismatch_header(header, 1))
    found = run_deck(folder, "comparator_offset", path, netlist,
                     ["benches/common/surroundings.sp", "benches/model/comparator_offset.sp"])
    if "noflip" in found:
        raise WaveformError(f"comparator_offset: copies {[int(row[0]) for row in found['noflip']]} never decided high")
    offsets = [row[2] for row in found.get("flip", [])]
    if len(offsets) != 8:
        raise WaveformError(f"comparator_offset: {len(offsets)} of 8 copies decided")
    return float(np.std(offsets, ddof=1)), offsets


# ----------------------------------------------------------------------------
# Transistor check
# ----------------------------------------------------------------------------
def bench_deck(name, header, netlist, changes=()):
    """A sign-off bench's deck with this run's corner and cells, its includes resolved, named .params changed.

    A bench holds its own vdd for running it by hand, and ngspice takes the
    last .param of a name, so the header's .param lines follow the bench's.
    """
    path = ROOT / "benches" / f"{name}.sp"
    body = []
    for line in path.read_text().splitlines()[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        param = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if include:
            body.append(f'.include "{(path.parent / include[1]).resolve()}"')
        elif param and param[1] in dict(changes):
            body.append(f".param {param[1]}={dict(changes)[param[1]]:g}")
        elif line.strip().lower() != ".end":
            body.append(line)
    corner = [line for line in Path(header).read_text().splitlines() if re.match(r"\s*\.param\s", line, re.I)]
    if not corner:
        raise WaveformError(f"{header}: no .param lines, so no supply for the corner")
    return "\n".join([f"* {name} for the model", f'.include "{header}"', f'.include "{netlist}"', *body, *corner,
                      ".end", ""])


POLARITIES = ("pos", "neg")


def polarity_deck(text, polarity):
    """The rx deck with its loop over the tone's two polarities cut to one."""
    loop = re.compile(r"^(\s*foreach\s+polarity)\s+pos\s+neg\s*$", re.M)
    if len(loop.findall(text)) != 1:
        raise WaveformError("the rx deck has no single loop over the polarities pos and neg")
    return loop.sub(rf"\1 {polarity}", text)


def start_transistor_run(folder, header, netlist):
    """Start the transistor rx run, which takes longest, beside the block runs.

    Its two polarities run side by side, each an ngspice process of its
    own; the negative one makes its sign change and reset exactly as the
    second pass of rx's loop does.
    """
    text = bench_deck("rx", header, netlist, [("frf", F_RF)])
    runs = {}
    for polarity in POLARITIES:
        deck = folder / f"rx_{polarity}.sp"
        deck.write_text(polarity_deck(text, polarity))
        (folder / f"rx_{polarity}.txt").unlink(missing_ok=True)
        with (folder / f"rx_{polarity}.log").open("w") as log:
            runs[polarity] = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT)
    return runs


def transistor_gain(folder, runs):
    """Gain and match of the finished transistor rx runs, from the window that rx takes its I/Q balance from.

    The stack balance settles again once the LO starts, with a time
    constant of 39 to 62 ns, and the gain that it carries moves with it;
    the model gives the settled gain, so the transistors' is read after
    five of those time constants, as rx reads its I/Q balance.
    """
    for polarity in POLARITIES:
        code = runs[polarity].wait()
        log = (folder / f"rx_{polarity}.log").read_text(errors="replace")
        if code != 0 or FAILURE.search(log):
            raise WaveformError(f"ngspice failed on the transistor rx run; see {folder / f'rx_{polarity}.log'}")
    positive, negative = (read_table(folder / f"rx_{name}.txt") for name in POLARITIES)
    stop = min(column(positive, "time")[-1], column(negative, "time")[-1])
    if stop < (IQ_START + IQ_LENGTH) * (1 - 1e-9):
        raise WaveformError(f"the transistor rx run ends at {1e9 * stop:.0f} ns, before its settled window")
    return reversed_conversion(positive, negative, F_RF, IQ_START, stop, "rx")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def parameters_from_runs(folder, header, netlist):
    cells = ["spice/blixer_analog.sp", "benches/common/surroundings.sp"]
    parameters = {"f_rf": F_RF, "f_lo": F_LO, "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
                  "corner": os.environ.get("SIGNOFF_CORNER", "")}
    if not math.isfinite(parameters["temperature_c"]):
        raise WaveformError("SIGNOFF_TEMP is not set")
    parameters |= rf_parameters(run_deck(folder, "rf_blocks", header, netlist, cells + ["benches/model/rf_blocks.sp"]))
    parameters |= if_parameters(run_deck(folder, "if_blocks", header, netlist, ["benches/model/if_blocks.sp"]))
    run_deck(folder, "core_running", header, netlist,
             ["benches/common/surroundings.sp", "benches/model/core_running.sp"], results_needed=False)
    parameters |= core_parameters(folder)
    parameters["if_transfer"] = if_transfer(run_deck(folder, "if_swing", header, netlist, ["benches/model/if_swing.sp"],
                                                     changes=[("zs", parameters["z_dc"] / 2)]))
    parameters["lo_pulse_sigma_s"], parameters["lo_pulse_differences_s"] = lo_sigma(folder, header, netlist)
    parameters["comparator_sigma_v"], parameters["comparator_offsets_v"] = comparator_sigma(folder, header, netlist)
    parameters["dc_offset_sigma_v"], parameters["dc_offsets_v"] = if_offset_sigma(folder, header, netlist, parameters["z_dc"])
    parameters |= mute_resistances(run_deck(folder, "core_mute", header, netlist,
                                            ["benches/common/surroundings.sp", "benches/model/core_mute.sp"],
                                            changes=[("steps", 1)]))
    parameters["mute_currents_a"] = mute_currents(folder, header, netlist)
    parameters["strobe_delay_s"] = STROBE_DELAY
    parameters["comparator_filter_f"] = COMPARATOR_FILTER
    return parameters


def figures(parameters, transistors):
    found = {}
    for branch in ("i", "q"):
        found[f"model_gain_{branch}_db"] = model.conversion_gain_db(parameters, branch)
        found[f"transistor_gain_{branch}_db"] = transistors[f"gain_{branch}_db"]
        found[f"error_{branch}_db"] = found[f"model_gain_{branch}_db"] - transistors[f"gain_{branch}_db"]
    found["gain_error_db"] = max(abs(found["error_i_db"]), abs(found["error_q_db"]))
    return found | model.predictions(parameters)


def keep(source, run):
    """Copy a model run's parameters to blixer/parameters/tt.json, naming the run that made them."""
    parameters = json.loads(Path(source).read_text())
    corner = parameters.get("corner") or "tt"
    text = {"generated": f"by the model bench (blixer/model_bench.py) at {corner}, {run}; make model-parameters copies a run's file here"}
    (model.PARAMETERS / f"{corner}.json").write_text(json.dumps(text | parameters, indent=1) + "\n")
    return 0


def main():
    if sys.argv[1:2] == ["keep"]:
        if len(sys.argv) != 4:
            print("usage: python3 -m blixer.model_bench keep MODEL_PARAMETERS_JSON RUN", file=sys.stderr)
            return 2
        return keep(sys.argv[2], sys.argv[3])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{missing} is not set: run this through the model bench", file=sys.stderr)
        return 2
    runs = {}
    try:
        runs = start_transistor_run(folder, header, netlist)
        parameters = parameters_from_runs(folder, header, netlist)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        found = figures(parameters, transistor_gain(folder, runs))
    except (WaveformError, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
