# ============================================================================
# noise_units.py : noise estimate of noise_if_tb at a given gain
# ============================================================================
"""Prints the RF and IF sides in source units, the estimate and the largest
contributors of noise_if_tb's two runs, with the conversion gain taken from
NOISE_GAIN_DB (a sign-off noise run's gain_used_db) instead of a transient."""
import os
import sys
from pathlib import Path

from blixer.measure import largest, noise_figure, noise_groups, noise_lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    gain_db = float(os.environ.get("NOISE_GAIN_DB", "24.747"))   # noise at tt, build/dev/noise_tt
    gain = 10 ** (gain_db / 20)
    temperature = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    rf_lines, if_lines = noise_lines(folder / "noise_rf.txt"), noise_lines(folder / "noise_if.txt")
    figures = noise_figure(noise_groups(rf_lines, "rf", "noise_rf.txt"),
                           noise_groups(if_lines, "if", "noise_if.txt"), gain, temperature)
    for rank, (name, side, units) in enumerate(largest(rf_lines, if_lines, gain, temperature, 12), 1):
        print(f"contributor {rank}: {name} ({side} side) {units:.3g} units")
    print(f"gain_assumed_db = {gain_db:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
