# ============================================================================
# model_bench.py : block runs that give the model its parameters
# ============================================================================
"""Command bench `model`: block runs at the corner, the model from them, and one transistor rx run beside it."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"undefined|could not find|unknown (subckt|parameter)", re.I | re.M)


def run_deck(folder, name, header, netlist, files, body=""):
    """Write and run one deck of the model's block runs; its log's RESULT lines."""
    lines = [f"* model block run {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in files]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise WaveformError(f"ngspice failed on the block run {name}; see {folder / (name + '.log')}")
    return results(log, name)


def results(text, name=""):
    """{key: [[numbers] for each line]} from the RESULT lines that a block run echoes."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        words = line.split()[1:]
        numbers = [word for word in words if _number(word) is not None]
        key = "_".join(word for word in words if _number(word) is None)
        if not key or not numbers or len(numbers) + len(key.split("_")) < len(words):
            raise WaveformError(f"{name}: unreadable result line: {line.strip()}")
        found.setdefault(key, []).append([_number(word) for word in numbers])
    if not found:
        raise WaveformError(f"{name}: the block run printed no results")
    return found


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{missing} is not set: run this through the model bench", file=sys.stderr)
        return 2
    try:
        rf = run_deck(folder, "rf_blocks", header, netlist,
                      ["spice/blixer_analog.sp", "benches/common/surroundings.sp", "benches/model/rf_blocks.sp"])
        ifs = run_deck(folder, "if_blocks", header, netlist, ["benches/model/if_blocks.sp"])
        ifs |= run_deck(folder, "source_impedance", header, netlist,
                        ["benches/common/surroundings.sp", "benches/model/source_impedance.sp"])
    except WaveformError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for key, values in (rf | ifs).items():
        print(key, values if len(values) < 4 else values[::20])
    return 0


if __name__ == "__main__":
    sys.exit(main())
