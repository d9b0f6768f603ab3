# ============================================================================
# logic_bench.py : logic bench and reset test in Icarus
# ============================================================================
"""Command bench for the logic rows: the self-checking testbench and the reset test of cal_sar."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = {
    "bench": ("cal_sar_tb", ["benches/logic/frontend_pkg.sv", "benches/logic/frontend_branch.sv",
                             "rtl/cal_sar.sv", "benches/logic/cal_sar_tb.sv"]),
    "reset": ("cal_sar_reset_tb", ["rtl/cal_sar.sv", "benches/logic/cal_sar_cosim.sv",
                                   "benches/logic/cal_sar_reset_tb.sv"]),
}

CASE = re.compile(r"case (\S+): (pass|FAIL|listed miss)\b")
BENCH_SUMMARY = re.compile(r"cal_sar_tb summary: cases (\d+), failures (\d+), listed misses (\d+), "
                           r"worst enable to ready (\d+\.\d+) ns")
START = re.compile(r"reset start (\d+), .*: unknown outputs (\d+) of (\d+)\b.*")
RESET_SUMMARY = re.compile(r"cal_sar_reset_tb summary: starts (\d+), unknown outputs (\d+)")


class LogicOutputError(ValueError):
    """Output of a logic run that is missing, garbled or disagrees with itself."""


def _summary(text, prefix, pattern):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise LogicOutputError(f"{len(lines)} lines start with '{prefix}', not one")
    match = pattern.fullmatch(lines[0].strip())
    if not match:
        raise LogicOutputError(f"unreadable summary: {lines[0].strip()}")
    return match


def bench_figures(text):
    """Failures, listed misses, cases and the worst enable-to-ready time of the self-checking bench."""
    verdicts = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise LogicOutputError(f"unreadable case line: {line.strip()}")
            verdicts.append(match[2])
    summary = _summary(text, "cal_sar_tb summary", BENCH_SUMMARY)
    cases, failures, misses = (int(summary[number]) for number in (1, 2, 3))
    if not verdicts:
        raise LogicOutputError("the bench printed no case")
    if (cases, failures, misses) != (len(verdicts), verdicts.count("FAIL"), verdicts.count("listed miss")):
        raise LogicOutputError(f"the summary gives {cases} cases, {failures} failures and {misses} listed misses, "
                               f"the case lines {len(verdicts)}, {verdicts.count('FAIL')} and "
                               f"{verdicts.count('listed miss')}")
    return {"failures": failures, "listed_misses": misses, "cases": cases, "worst_ready_ns": float(summary[4])}


def reset_figures(text):
    """Unknown outputs after enable low, over every start of the reset test."""
    starts = {}
    for line in text.splitlines():
        if line.startswith("reset start "):
            match = START.fullmatch(line.strip())
            if not match:
                raise LogicOutputError(f"unreadable reset line: {line.strip()}")
            number, unknown, outputs = (int(word) for word in match.groups())
            if number in starts or unknown > outputs:
                raise LogicOutputError(f"reset line out of place: {line.strip()}")
            starts[number] = unknown
    summary = _summary(text, "cal_sar_reset_tb summary", RESET_SUMMARY)
    count, unknown = int(summary[1]), int(summary[2])
    if not starts or sorted(starts) != list(range(count)) or sum(starts.values()) != unknown:
        raise LogicOutputError(f"the summary gives {count} starts and {unknown} unknown outputs, "
                               f"the start lines {len(starts)} and {sum(starts.values())}")
    return {"unknown_outputs": unknown, "reset_starts": count}


def simulate(name, folder, root=ROOT):
    """Compile and run one testbench in folder; its output, or LogicOutputError."""
    top, sources = RUNS[name]
    image = folder / f"{top}.vvp"
    steps = [["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(root / path) for path in sources],
             ["vvp", "-n", str(image)]]
    output = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        output += f"$ {' '.join(step)}\n{done.stdout}{done.stderr}"
        (folder / f"{name}.log").write_text(output)
        if done.returncode != 0:
            raise LogicOutputError(f"{step[0]} failed (exit {done.returncode}); see {folder / f'{name}.log'}")
    return done.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("SIGNOFF_DIR is not set: run this through the logic bench", file=sys.stderr)
        return 2
    try:
        found = bench_figures(simulate("bench", folder)) | reset_figures(simulate("reset", folder))
    except (LogicOutputError, OSError) as error:
        print(f"logic bench gave no figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
