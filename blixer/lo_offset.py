# ============================================================================
# lo_offset.py : figures of the LO-running offset bench, and its worst sample
# ============================================================================
"""Reads the lo_offset bench's run logs (make lo-offset) and picks, at one
corner, the sample whose receive offset a search misses most."""

import re
from pathlib import Path

from .waveform import WaveformError

SAMPLES = 20
RANGE = 15.5                # steps either way of code 10000 that the search reaches
NAMES = ["muted_i_mv", "muted_q_mv", "open_i_mv", "open_q_mv", "shift_i_mv", "shift_q_mv", "step_i_mv", "step_q_mv",
         "shift_i_steps", "shift_q_steps", "muted_i_steps", "muted_q_steps",
         "muted_drift_i_mv", "muted_drift_q_mv", "open_drift_i_mv", "open_drift_q_mv",
         "full_drift_i_mv", "full_drift_q_mv"]
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def sample_figures(text, where=""):
    """{name: value} from one run's log, each name of NAMES printed exactly once as a number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name = match.group(1)
        if name in found:
            raise WaveformError(f"{where}: {name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{where}: {name} is not a number: {match.group(2)}") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise WaveformError(f"{where}: no {', '.join(missing)}")
    if not (found["step_i_mv"] > 0 and found["step_q_mv"] > 0):
        raise WaveformError(f"{where}: a DAC step is not positive (I {found['step_i_mv']}, Q {found['step_q_mv']} mV)")
    return found


def corner_folder(folders, corner):
    """The one of a run's spec folders (a list, or a string with commas) that holds the corner's samples."""
    if isinstance(folders, (str, Path)):
        folders = [part for part in str(folders).split(",") if part]
    holding = [Path(folder) for folder in folders if (Path(folder) / "lo_offset" / f"{corner}_sample_1").is_dir()]
    if len(holding) != 1:
        raise WaveformError(f"{len(holding)} of the folders {', '.join(map(str, folders))} hold {corner}'s samples, not one")
    return holding[0]


def corner_samples(folders, corner, count=SAMPLES):
    """[(sample number, figures)] of one corner of a run's spec folders, every sample present."""
    folder = corner_folder(folders, corner)
    samples = []
    for number in range(1, count + 1):
        log = folder / "lo_offset" / f"{corner}_sample_{number}" / "run.log"
        if not log.is_file():
            raise WaveformError(f"{log}: missing")
        samples.append((number, sample_figures(log.read_text(), str(log))))
    return samples


def miss_steps(figures):
    """Steps by which a search at the muted offset misses the receive offset, the worse of I and Q.

    The search ends within half a step of the muted offset while that lies
    within the range, and at the range's edge otherwise; what the mute's
    release moves stays after ready.
    """
    return max(abs(figures[f"shift_{b}_steps"]) + max(0.0, abs(figures[f"muted_{b}_steps"]) - RANGE) for b in "iq")


def worst_sample(samples):
    """(number, figures) of the sample with the largest miss."""
    if not samples:
        raise WaveformError("no samples to choose from")
    return max(samples, key=lambda item: miss_steps(item[1]))
