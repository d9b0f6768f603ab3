# ============================================================================
# offset.py : offset bench, one DC trim search per sample
# ============================================================================
"""Command bench for the offset rows: one ngspice run of the trim search per corner and mismatch sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
FILES = ["spice/blixer_analog.sp", "benches/common/surroundings.sp", "benches/offset_search.sp"]
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)
CODES = 32


def deck(header, netlist, root=ROOT):
    lines = ["* offset search of one sample", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{root / name}"' for name in FILES]
    return "\n".join(lines + [".end", ""])


def results(text):
    """{name: [values]} from the RESULT lines that the search deck echoes."""
    found = {}
    for line in text.splitlines():
        if line.startswith("RESULT "):
            name, *words = line.split()[1:]
            try:
                found.setdefault(name, []).append([float(word) for word in words])
            except ValueError:
                raise WaveformError(f"unreadable result line: {line.strip()}") from None
    return found


def one(found, name):
    values = found.get(name)
    if not values or len(values) != 1 or len(values[0]) != 1:
        raise WaveformError(f"the search printed no single value for {name}")
    return values[0][0]


def figures(found):
    """Residual and uncalibrated offsets in mV, worst of I and Q, with the figures behind them."""
    trials = found.get("trial", [])
    if len(trials) != 5 or any(len(trial) != 7 for trial in trials):
        raise WaveformError(f"the search made {len(trials)} complete trials, not 5")
    branch = {}
    for side in ("i", "q"):
        step = one(found, f"step_{side}")
        if not step > 0:
            raise WaveformError(f"the {side.upper()} DAC step is {step * 1e3:.3g} mV: a 1 on the LSB must raise the positive IF side")
        code = one(found, f"code_{side}")
        if code != int(code) or not 0 <= code < CODES:
            raise WaveformError(f"the {side.upper()} code {code} is not a 5-bit word")
        branch[side] = {
            "residual_mv": 1e3 * one(found, f"residual_{side}"),
            "uncal_mv": 1e3 * one(found, f"uncal_{side}"),
            "step_mv": 1e3 * step,
            "code": int(code),
        }
    worst_residual = max(branch.values(), key=lambda side: abs(side["residual_mv"]))
    worst_uncal = max(branch.values(), key=lambda side: abs(side["uncal_mv"]))
    out = {"residual_mv": abs(worst_residual["residual_mv"]), "uncal_mv": abs(worst_uncal["uncal_mv"]),
           "vcm_v": one(found, "vcm")}
    for side, values in branch.items():
        out |= {f"residual_{side}_mv": values["residual_mv"], f"uncal_{side}_mv": values["uncal_mv"],
                f"step_{side}_mv": values["step_mv"], f"uncal_{side}_steps": values["uncal_mv"] / values["step_mv"],
                f"code_{side}": values["code"]}
    out["codes_at_rail"] = sum(values["code"] in (0, CODES - 1) for values in branch.values())
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{missing} is not set: run this through the offset bench", file=sys.stderr)
        return 2
    path = folder / "offset_search.sp"
    path.write_text(deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "offset_search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        print(f"ngspice failed on the trim search; see {folder / 'offset_search.log'}", file=sys.stderr)
        return 1
    try:
        found = figures(results(done.stdout))
    except WaveformError as error:
        print(f"offset search gave no figures: {error}", file=sys.stderr)
        for line in done.stdout.splitlines():
            if line.startswith("RESULT vcm "):
                print(f"the sample's vcm was {line.split()[2]} V", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
