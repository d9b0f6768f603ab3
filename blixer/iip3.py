# ============================================================================
# iip3.py : iip3 bench, its eight two-tone runs side by side
# ============================================================================
"""Command bench `iip3`: the two-tone deck once for each turn of the tones, each run its own ngspice process."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stretch
from .waveform import WaveformError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "iip3.sp"
COLUMNS = ("time", "emf", "pin", "ifi", "ifq")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such (vector|command)|is not a valid .* line|unable to open|could not find|undefined|"
                     r"unknown (subckt|parameter)|too (few|many) parameters", re.I | re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def deck(step, header, netlist, source=DECK):
    """The deck of run step: the corner's header and cells, the bench's lines with step set, the corner's .params again.

    The bench holds its own vdd for running it by hand, and ngspice takes
    the last .param of a name, so the header's .param lines are repeated
    after the bench's, as signoff does for a deck bench.
    """
    source = Path(source)
    title, *lines = source.read_text().splitlines()
    body, steps = [], 0
    for line in lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = (source.parent / include[1].strip("'\"")).resolve()
            body.append(f'.include "{path}"')
        elif re.match(r"\s*\.param\s+step\s*=", line, re.I):
            body.append(f".param step={step}")
            steps += 1
        elif line.strip().lower() != ".end":
            body.append(line)
    if steps != 1:
        raise WaveformError(f"{source}: {steps} lines set step, not one")
    corner = [line for line in Path(header).read_text().splitlines() if re.match(r"\s*\.param\s", line, re.I)]
    if not corner:
        raise WaveformError(f"{header}: no .param lines, so no vdd for the corner")
    return "\n".join([f"* {title.strip()}, run {step}", f'.include "{header}"', f'.include "{netlist}"',
                      *body, *corner, ".end", ""])


def seconds(word):
    """A SPICE number with its scale letters (140n, 7p, 2meg) in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise WaveformError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def end_time(text):
    """Stop time of the deck's one transient."""
    stops = re.findall(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", text)
    if len(stops) != 1:
        raise WaveformError(f"the deck has {len(stops)} transients, not one")
    return seconds(stops[0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def start(folder, step, header, netlist):
    """Write run step's deck and start ngspice on it; its output goes to iip3_STEP.log."""
    path = folder / f"iip3_{step}.sp"
    path.write_text(deck(step, header, netlist))
    (folder / f"iip3_{step}.txt").unlink(missing_ok=True)
    # Line-buffered output keeps stderr's messages on lines of their own
    with (folder / f"iip3_{step}.log").open("w") as log:
        return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finished(folder, step, run, end):
    """The table of run step once it has ended; any sign that it failed raises, naming the run."""
    code = run.wait()
    name = f"iip3 run {step}"
    log = folder / f"iip3_{step}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if code != 0:
        raise WaveformError(f"{name}: ngspice exited with code {code}; see {log}")
    if not text:
        raise WaveformError(f"{name}: ngspice wrote no log; see {log}")
    if error := FAILURE.search(text):
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0].strip()
        raise WaveformError(f"{name}: ngspice reported '{line}'; see {log}")
    try:
        table = read_table(folder / f"iip3_{step}.txt")
        for quantity in COLUMNS:
            column(table, quantity, f"iip3_{step}.txt")
    except WaveformError as error:
        raise WaveformError(f"{name}: {error}") from None
    last = table["time"][-1]
    if last < end * (1 - 1e-6):
        raise WaveformError(f"{name}: its table ends at {1e9 * last:.3g} ns, before the run's {1e9 * end:.3g} ns")
    return table


def run_all(folder, header, netlist):
    """Start every run, wait for them all, and raise with every failed run named."""
    end = end_time(DECK.read_text())
    runs = []
    try:
        for step in range(stretch.IIP3_RUNS):
            try:
                runs.append(start(folder, step, header, netlist))
            except OSError as error:
                raise WaveformError(f"iip3 run {step} could not start: {error}") from None
        failures = []
        for step, run in enumerate(runs):
            try:
                finished(folder, step, run, end)
            except WaveformError as error:
                failures.append(str(error))
        if failures:
            raise WaveformError("\n".join(failures))
    finally:
        for run in runs:
            if run.poll() is None:
                run.kill()
                run.wait()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{missing} is not set: run this through the iip3 bench", file=sys.stderr)
        return 2
    try:
        run_all(folder, header, netlist)
        stretch.iip3(folder)
    except (WaveformError, np.linalg.LinAlgError) as error:
        print(f"iip3 bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
