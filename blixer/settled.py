# ============================================================================
# settled.py : settled comparator input of main's trial codes
# ============================================================================
"""What main's search strobes would read on a settled IF.

``python3 -m blixer.settled`` is the command of the development bench
``settled`` (benches/dev/dev.toml). For its corner it reads main's run of
the same corner (the folder MAIN_RUN/CORNER, MAIN_RUN naming a sign-off
run's spec/main folder), finds the trial code of each read strobe of I
and Q, holds each code in turn on the whole receiver for five clock
periods (benches/dev/settled_tb.sp) and writes the comparator input at
each segment's last strobe, with the sources it ran on, to settled.json.
``make settled`` keeps the files in blixer/settled/; main's post script
prints each read strobe beside its code's settled value from there.
"""

import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import crossings
from .waveform import WaveformError, column, read_table, uniform

ROOT = Path(__file__).resolve().parent.parent
KEPT = ROOT / "blixer" / "settled"
DECK = ROOT / "benches" / "dev" / "settled_tb.sp"
PERIOD = 62.5e-9                 # calibration clock, 16 MHz, first rising edge at 0
FIRST_CHANGE = 531.25e-9         # a falling edge, after the bias has settled
SEGMENT = 5 * PERIOD             # each code's hold
EDGE = 20e-12                    # trim sources' edges, as the logic's bridges
# Every file whose change moves what a strobe reads: the circuit, the
# drawn core, the logic and the two benches.
SOURCES = ("spice/*.sp", "layout/core.tcl", "layout/pex.tcl", "rtl/*.sv",
           "benches/main.sp", "benches/common/*.sp", "benches/dev/settled_tb.sp")


# ----------------------------------------------------------------------------
# Strobes and codes of a main run
# ----------------------------------------------------------------------------
def strobes(table, vdd, path=""):
    """[(time, input I, input Q, code I, code Q)] at each rising clock edge while the clock is enabled, inputs in mV."""
    time = column(table, "time", path)
    gate = column(table, "cmp_clk_en", path)
    found = []
    for edge in crossings(time, column(table, "clk", path), vdd / 2):
        if np.interp(edge, time, gate) > vdd / 2:
            found.append((float(edge),
                          *(1e3 * float(np.interp(edge, time, column(table, name, path))) for name in ("cmpi", "cmpq")),
                          *(int(round(float(np.interp(edge, time, column(table, name, path))))) for name in ("code_i", "code_q"))))
    if not found:
        raise WaveformError(f"{path}: no strobe while the comparator clock is enabled")
    for _, _, _, code_i, code_q in found:
        if not (0 <= code_i <= 31 and 0 <= code_q <= 31):
            raise WaveformError(f"{path}: a trim code outside 0 to 31")
    return found


def read_strobes(found):
    """Indices of the strobes whose decisions the logic reads: the last strobe of each stretch of one code pair.

    A decision always sets the next bit, so the code pair changes after
    every read strobe but the last, and a held trial shows as two strobes
    of one code pair, of which the second is read.
    """
    indices = []
    for index, strobe in enumerate(found):
        following = found[index + 1] if index + 1 < len(found) else None
        if following is None or following[3:] != strobe[3:]:
            indices.append(index)
    return indices


def sources_digest(root=ROOT):
    """SHA-256 over the files that set what a strobe reads, in a fixed order."""
    digest = hashlib.sha256()
    for pattern in SOURCES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise WaveformError(f"no file matches {pattern}")
        for path in paths:
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# The development run
# ----------------------------------------------------------------------------
def trim_sources(codes_i, codes_q, vdd):
    """PWL sources on the ten trim pins that hold code k from FIRST_CHANGE + (k - 1) SEGMENT."""
    lines = []
    for branch, codes in (("i", codes_i), ("q", codes_q)):
        for bit in range(4, -1, -1):
            levels = [vdd * ((code >> bit) & 1) for code in codes]
            points = [(0.0, levels[0])]
            for index in range(1, len(levels)):
                change = FIRST_CHANGE + (index - 1) * SEGMENT
                points += [(change, levels[index - 1]), (change + EDGE, levels[index])]
            pwl = " ".join(f"{when:.6e} {level:g}" for when, level in points)
            lines.append(f"vtrim_{branch}{bit} trim_{branch}{bit} 0 pwl({pwl})")
    return lines


def segment_strobes(count):
    """The last two rising edges of each segment, (earlier, last), for a run of count codes."""
    ends = [FIRST_CHANGE + index * SEGMENT for index in range(count)]
    return [(end - PERIOD / 2 - PERIOD, end - PERIOD / 2) for end in ends]


def settled_values(table, count, path=""):
    """Comparator inputs of I and Q in mV at each segment's last strobe, and their drift over its last period."""
    time = column(table, "time", path)
    if time[-1] < FIRST_CHANGE + (count - 1) * SEGMENT - PERIOD / 2:
        raise WaveformError(f"{path}: the run ends at {1e9 * time[-1]:.1f} ns, before the last segment's strobe")
    found = {"settled_i_mv": [], "settled_q_mv": [], "drift_i_mv": [], "drift_q_mv": []}
    for earlier, last in segment_strobes(count):
        for branch, name in (("i", "cmpi"), ("q", "cmpq")):
            values = column(table, name, path)
            at_last = 1e3 * float(np.interp(last, time, values))
            at_earlier = 1e3 * float(np.interp(earlier, time, values))
            found[f"settled_{branch}_mv"].append(at_last)
            found[f"drift_{branch}_mv"].append(at_last - at_earlier)
    return found


def head_commit():
    """Short hash of the checkout's HEAD, which the main run and this run are taken on."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise WaveformError("not in a git checkout, so the run cannot name its commit")
    return done.stdout.strip()


def header_vdd(header):
    """The supply of a corner header's .param vdd line."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise WaveformError(f"{header}: no .param vdd line")
    return float(match[1])


def period_means(table, count, path=""):
    """The IF pins' mean over each clock period (falling edge to falling edge) of each segment, I and Q, in mV.

    A whole period holds one strobe's kickback and its recovery, so the
    means follow the IF's settling without the strobes' ripple.
    """
    time = column(table, "time", path)
    found = {"period_i_mv": [], "period_q_mv": []}
    for branch, name in (("i", "ifi"), ("q", "ifq")):
        grid, sampled = uniform(time, column(table, name, path), 0, time[-1], 50e-12)
        for index in range(count):
            start = FIRST_CHANGE + (index - 1) * SEGMENT if index else FIRST_CHANGE - SEGMENT
            means = [1e3 * float(np.mean(sampled[(grid >= start + k * PERIOD) & (grid < start + (k + 1) * PERIOD)]))
                     for k in range(int(round(SEGMENT / PERIOD)))]
            found[f"period_{branch}_mv"].append(means)
    return found


def last_drift_steps(means, step):
    """Largest change between the last two period means of any segment, in steps."""
    return max(abs(segment[-1] - segment[-2]) for segment in means) / step


def run(folder, header, netlist, main_folder, vdd):
    main_table = read_table(main_folder / "main.txt")
    found = strobes(main_table, vdd, main_folder / "main.txt")
    read = [found[index] for index in read_strobes(found)]
    codes_i = [strobe[3] for strobe in read]
    codes_q = [strobe[4] for strobe in read]
    stop = FIRST_CHANGE + (len(read) - 1) * SEGMENT + PERIOD / 2
    deck = [f"* settled trial codes of {main_folder}", f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "spice" / "blixer_analog.sp"}"',
            f'.include "{ROOT / "benches" / "common" / "surroundings.sp"}"', *trim_sources(codes_i, codes_q, vdd),
            DECK.read_text().replace("{stop}", f"{stop:.6e}"), ".end", ""]
    (folder / "settled.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "settled.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WaveformError(f"ngspice failed on the settled run; see {folder / 'settled.log'}")
    table = read_table(folder / "settled.txt")
    values = settled_values(table, len(read), folder / "settled.txt")
    steps = {branch: step_mv(codes, values[f"settled_{branch}_mv"]) for branch, codes in (("i", codes_i), ("q", codes_q))}
    values |= {f"step_{branch}_mv": step for branch, step in steps.items()}
    values |= period_means(table, len(read), folder / "settled.txt")
    return {"generated": "by the settled development bench (blixer/settled.py); make settled keeps it here",
            "corner": folder.name, "sources": sources_digest(), "commit": head_commit(),
            "strobe_ns": [round(1e9 * strobe[0], 3) for strobe in read],
            "codes_i": codes_i, "codes_q": codes_q, **values}


# ----------------------------------------------------------------------------
# Main's strobes beside the settled values
# ----------------------------------------------------------------------------
def step_mv(codes, settled):
    """The trim step in mV, from the settled values of codes that differ, as the median over pairs."""
    ratios = [abs(settled[a] - settled[b]) / abs(codes[a] - codes[b])
              for a in range(len(codes)) for b in range(a + 1, len(codes)) if codes[a] != codes[b]]
    if not ratios:
        raise WaveformError("the settled run holds a single code, so it gives no step")
    return float(np.median(ratios))


def compare(table, vdd, kept, path=""):
    """Lines to print and the worst |strobe - settled| in steps, for main's read strobes against kept settled values."""
    found = strobes(table, vdd, path)
    read = [found[index] for index in read_strobes(found)]
    lines, worst = [], 0.0
    for branch, offset in (("i", 1), ("q", 2)):
        codes, settled = kept[f"codes_{branch}"], kept[f"settled_{branch}_mv"]
        if [strobe[2 + offset] for strobe in read] != list(codes):
            raise WaveformError(f"{path}: main's {branch.upper()} codes {[s[2 + offset] for s in read]} "
                                f"are not those of the settled run, {list(codes)}")
        step = step_mv(codes, settled)
        for strobe, value in zip(read, settled):
            error = (strobe[offset] - value) / step
            worst = max(worst, abs(error))
            lines.append(f"read strobe at {1e9 * strobe[0]:.1f} ns, {branch.upper()} code {strobe[2 + offset]:2d}: "
                         f"comparator input {strobe[offset]:+.3f} mV, settled {value:+.3f} mV, {error:+.2f} step")
    return lines, worst


def kept_values(corner, root=ROOT):
    """The kept settled values of a corner, or None with the reason."""
    path = root / "blixer" / "settled" / f"{corner}.json"
    if not path.is_file():
        return None, f"no settled values for {corner} (make settled)"
    kept = json.loads(path.read_text())
    if kept.get("sources") != sources_digest(root):
        return None, f"the settled values for {corner} come from other sources than these (make settled)"
    return kept, ""


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        main_run = Path(os.environ["MAIN_RUN"])
    except KeyError as missing:
        print(f"{missing} is not set: run this through make settled", file=sys.stderr)
        return 2
    try:
        kept = run(folder, header, netlist, main_run / folder.name, header_vdd(header))
    except WaveformError as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    (folder / "settled.json").write_text(json.dumps(kept, indent=1) + "\n")
    drift = 0.0
    for branch in ("i", "q"):
        step = kept[f"step_{branch}_mv"]
        print(f"{branch.upper()} step {step:.3f} mV")
        for code, value, means in zip(kept[f"codes_{branch}"], kept[f"settled_{branch}_mv"], kept[f"period_{branch}_mv"]):
            periods = " ".join(f"{mean:+.2f}" for mean in means)
            print(f"{branch.upper()} code {code:2d}: comparator input at the last strobe {value:+.3f} mV; "
                  f"IF mean each period from the change {periods} mV")
        drift = max(drift, last_drift_steps(kept[f"period_{branch}_mv"], step))
    print(f"last_period_drift_steps = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
