# ============================================================================
# residual.py : the worst LO-running sample calibrated by the shipped logic
# ============================================================================
"""Command bench lo_residual (make lo-residual): main's deck, the whole
circuit with the shipped logic, with the kit's mismatch drawn as in the
lo_offset run's worst sample at this corner and main's stand-in offsets
removed. Prints the residual after ready, the ready time and the codes,
beside the codes that the sample's muted offset leads to expect.

The lo_offset run names its samples' seeds by their numbers, and neither
deck holds a kit device outside the analog top, so the same seed draws
the same mismatch in both.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .lo_offset import corner_samples, miss_steps, worst_sample
from .measure import ready_time, report, settled_residual, tone_start
from .model_bench import FAILURE, bench_deck, mismatch_header
from .waveform import WaveformError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
CODES = 32


def deck_text(header, netlist, folder):
    """main's deck on this sample's header, stand-ins removed, the logic's $ROOT resolved."""
    logic = folder / "logic.sp"
    logic.write_text((ROOT / "benches/common/logic.sp").read_text().replace("$ROOT", str(ROOT)))
    text = bench_deck("main", header, netlist, [("standin", 0)])
    source = f'.include "{(ROOT / "benches/common/logic.sp").resolve()}"'
    if text.count(source) != 1:
        raise WaveformError("main's deck does not include the logic once")
    return text.replace(source, f'.include "{logic}"')


def codes_at(table, when, vdd, path=""):
    """(I, Q) trim codes at a time, as whole numbers."""
    time = column(table, "time", path)
    values = [float(np.interp(when, time, column(table, name, path))) for name in ("code_i", "code_q")]
    codes = [round(value) for value in values]
    if any(abs(value - code) > 0.05 or not 0 <= code < CODES for value, code in zip(values, codes)):
        raise WaveformError(f"{path}: the trim words at ready are not 5-bit codes ({values})")
    return codes


def figures(table, vdd, path=""):
    enable, ready = ready_time(table, vdd, path)
    if ready is None:
        raise WaveformError(f"{path}: ready did not rise after enable's last rise")
    tone_on = tone_start(table, path)
    residual_i, residual_q = settled_residual(table, ready + 5e-9, tone_on, path)
    code_i, code_q = codes_at(table, ready + 1e-9, vdd, path)
    return {"residual_i_mv": residual_i, "residual_q_mv": residual_q, "t_ready_ns": 1e9 * (ready - enable),
            "code_i": code_i, "code_q": code_q}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, run = os.environ["SIGNOFF_CORNER"], os.environ["LO_OFFSET_RUN"]
    except KeyError as missing:
        print(f"{missing} is not set: run this through make lo-residual", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        number, sample = worst_sample(corner_samples(run, corner))
        drawn = folder / f"header_sample_{number}.spice"
        drawn.write_text(mismatch_header(header, number))
        deck = folder / "main.sp"
        deck.write_text(deck_text(drawn, netlist, folder))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "main.log").write_text(log)
        if done.returncode != 0 or FAILURE.search(log):
            raise WaveformError(f"ngspice failed on the calibration run; see {folder / 'main.log'}")
        found = figures(read_table(folder / "main.txt"), vdd, folder / "main.txt")
    except WaveformError as error:
        print(f"lo_residual: {error}", file=sys.stderr)
        return 1
    print(f"sample = {number}")
    print(f"sample_miss_steps = {miss_steps(sample):.6g}")
    for branch in "iq":
        # the search's half step rounds the muted offset to the nearest code
        print(f"expected_code_{branch} = {min(CODES - 1, max(0, round(16 - sample[f'muted_{branch}_steps'])))}")
    report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
