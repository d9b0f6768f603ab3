# ============================================================================
# datasheet_plots.py : datasheet curves from a sign-off run
# ============================================================================
"""Draws the datasheet's band, offset and noise plots from a sign-off run's spec folder."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONTRIBUTOR = re.compile(r"^contributor \d+: onoise_(\S+) \((rf|if) side\) (\S+) units$")


def values(spec):
    """{(row, where): value} from the run's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no values of a sign-off run")
    with path.open() as handle:
        return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}


def band(spec, target, run):
    found = values(spec)
    figure, (gain, match) = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=110)
    for corner in CORNERS:
        channels = sorted(float(where.split("frf=")[1]) for row, where in found if row == "gain_i" and where.startswith(corner + " "))
        if not channels:
            raise SystemExit(f"no receive rows at {corner} in {spec}")
        mhz = [channel / 1e6 for channel in channels]
        for row, style in (("gain_i", "-o"), ("gain_q", "--s")):
            gain.plot(mhz, [found[(row, f"{corner} frf={channel}")] for channel in channels], style, ms=3,
                      label=f"{row[-1].upper()} {corner}")
        match.plot(mhz, [found[("s11", f"{corner} frf={channel}")] for channel in channels], "-o", ms=3, label=corner)
    gain.axhline(20, color="grey", lw=0.8)
    match.axhline(-7, color="grey", lw=0.8)
    gain.set(xlabel="channel (MHz)", ylabel="conversion gain (dB)")
    match.set(xlabel="channel (MHz)", ylabel="S11 (dB)")
    gain.legend(fontsize=6, ncol=3)
    match.legend(fontsize=6)
    figure.suptitle(f"Receive gain and match, extracted core ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def offsets(spec, target, run):
    figure, axes = plt.subplots(1, 3, figsize=(7.0, 2.4), dpi=110, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        logs = sorted((Path(spec) / "offset").glob(f"{corner}_sample_*/command.log"))
        if not logs:
            raise SystemExit(f"no offset samples at {corner} in {spec}")
        for log in logs:
            figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
            sample = int(log.parent.name.rsplit("_", 1)[1])
            for side, marker in (("i", "o"), ("q", "s")):
                axis.plot(sample, float(figures[f"uncal_{side}_mv"]), marker, color="tab:orange", ms=3)
                axis.plot(sample, float(figures[f"residual_{side}_mv"]), marker, color="tab:blue", ms=3)
        for limit in (-5, 5):
            axis.axhline(limit, color="grey", lw=0.8)
        axis.set(title=corner, xlabel="sample")
    axes[0].set_ylabel("IF offset (mV)")
    axes[0].plot([], [], "o", color="tab:orange", label="before")
    axes[0].plot([], [], "o", color="tab:blue", label="after")
    axes[0].legend(fontsize=6)
    figure.suptitle(f"IF offset before and after calibration, I (o) and Q (s) ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def noise(spec, target, run):
    log = Path(spec) / "noise" / "tt" / "post.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no noise run")
    names, units, sides = [], [], []
    for line in log.read_text().splitlines():
        match = CONTRIBUTOR.match(line.strip())
        if match:
            names.append(match[1].replace(".nsg13_lv_pmos", "").replace(".nsg13_lv_nmos", "").replace("n.xdut.", ""))
            sides.append(match[2])
            units.append(float(match[3]))
    if not names:
        raise SystemExit(f"{log}: no contributors")
    figure, axis = plt.subplots(figsize=(5.0, 2.2), dpi=110)
    axis.barh(names[::-1], units[::-1], color=["tab:blue" if side == "if" else "tab:green" for side in sides[::-1]])
    axis.set(xlabel="units of the source's noise")
    axis.tick_params(labelsize=6)
    figure.suptitle(f"Largest noise contributors at tt ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(spec, folder, run):
    folder = Path(folder)
    band(spec, folder / "band.png", run)
    offsets(spec, folder / "offset.png", run)
    noise(spec, folder / "noise.png", run)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: datasheet_plots.py SPEC_FOLDER OUTPUT_FOLDER RUN")
    sys.exit(main(*sys.argv[1:]))
