# ============================================================================
# stretch.py : figures of the iip3 and strike benches
# ============================================================================
"""Post scripts of the stretch benches: each reads the files that its deck wrote and prints 'name = number'."""

import math
import sys
from pathlib import Path

import numpy as np

from .measure import F_IF, Z_PORT, post, report
from .waveform import WaveformError, column, db20, phasors, read_table, uniform

F_RF = 2.44e9                       # both benches run at the middle channel
TONE_OFFSETS = (2e6, 4e6)           # iip3: tones above the channel
IIP3_PHASES = (0, 72, 144, 216, 288)  # iip3: tone 1's phase in each run, degrees
IIP3_SETTLE = 40e-9                 # iip3: fit from here to the end of the runs
STRIKE_CHARGE = 0.96e-12
STRIKE_LIMIT = 10e-3                # strike: the IF is back within this of its twin
STRIKE_HOLD = 20e-9                 # strike: shortest stretch, back inside, that shows it stays


# ----------------------------------------------------------------------------
# Two-tone intercept
# ----------------------------------------------------------------------------
def available_dbm(emf_peak):
    """Power available from a 50 ohm source of the given peak EMF, in dBm."""
    if not emf_peak > 0:
        raise WaveformError("a source with no EMF has no available power")
    return 10 * math.log10(emf_peak ** 2 / (8 * Z_PORT) / 1e-3)


def intercept(tone_dbm, fundamental, product):
    """IIP3 in dBm from the output amplitudes of a fundamental and its third-order product.

    tone_dbm is the mean input level of the two tones. The product is
    referred to the input with the gain of the fundamental.
    """
    return tone_dbm + (db20(fundamental) - db20(product)) / 2


def cycled(runs, name, order, frequencies, start, stop, step=2e-12, path=""):
    """Complex peak phasors of the part of a waveform in which tone 1 appears order times.

    Run k of the N runs has tone 1 turned by 2 pi k / N. Their sum weighted
    by exp(-j order 2 pi k / N), times 2 / N, keeps only the products in
    which tone 1 appears order times (modulo N), each as A exp(j 2 pi f t),
    and the products of -order as their conjugates at -f. The settling,
    the offset, the LO ripple and every other product cancel. What is left
    is fitted with the given frequencies over [start, stop].
    """
    count = len(runs)
    if count < 2 * abs(order) + 1:
        raise WaveformError(f"{path}: {count} runs cannot tell order {order} from its conjugate")
    total = 0
    for index, table in enumerate(runs):
        grid, sampled = uniform(column(table, "time", path), column(table, name, path), start, stop, step)
        total = total + sampled * np.exp(-2j * np.pi * order * index / count)
    basis = np.column_stack([np.exp(2j * np.pi * frequency * grid) for frequency in frequencies])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise WaveformError(f"{path}: the window is too short to tell the frequencies apart")
    solution, *_ = np.linalg.lstsq(basis, 2 * total / count, rcond=None)
    return list(solution)


def two_tone(runs, f_rf, start, stop, path=""):
    """Tone level, gain, fundamental, product and IIP3 of I and Q from runs with tone 1's phase cycled.

    The product 2 f1 - f2 shares its order in tone 1 with 2 f1 (second
    order, through the LO's second harmonic), with 2 f1 + f2 and with the
    conjugate of 3 f1 (through its third), so those lines are fitted
    beside it.
    """
    f_lo = f_rf - F_IF
    tones = [f_rf + offset for offset in TONE_OFFSETS]
    lines = [tone - f_lo for tone in tones]
    product = 2 * lines[0] - lines[1]
    if product <= 0:
        raise WaveformError(f"{path}: the product 2 f1 - f2 falls at or below DC")
    if len(runs) != len(IIP3_PHASES):
        raise WaveformError(f"{path}: {len(runs)} runs, not {len(IIP3_PHASES)}")
    time = column(runs[0], "time", path)
    _, emf = phasors(time, column(runs[0], "emf", path), tones, start, stop)
    levels = [available_dbm(abs(value)) for value in emf]
    if abs(levels[0] - levels[1]) > 0.1:
        raise WaveformError(f"{path}: the tones differ by {abs(levels[0] - levels[1]):.2f} dB at the source")
    tone_dbm = sum(levels) / 2
    pin = abs(cycled(runs, "pin", 1, [tones[0]], start, stop, path=path)[0])
    if pin == 0:
        raise WaveformError(f"{path}: no tone at the pin")
    found = {"tone_dbm": tone_dbm}
    for branch in ("i", "q"):
        fundamental = abs(cycled(runs, f"if{branch}", 1, [lines[0]], start, stop, path=path)[0])
        beside = [2 * lines[0], 2 * lines[0] + lines[1], -3 * lines[0]]
        third = abs(cycled(runs, f"if{branch}", 2, [product, *beside], start, stop, path=path)[0])
        found |= {
            f"gain_{branch}_db": db20(fundamental / pin),
            f"fund_{branch}_mv": 1e3 * fundamental,
            f"im3_{branch}_uv": 1e6 * third,
            f"iip3_{branch}_dbm": intercept(tone_dbm, fundamental, third),
        }
    return found


def iip3(folder):
    folder = Path(folder)
    runs = [read_table(folder / f"iip3_{phase}.txt") for phase in IIP3_PHASES]
    stop = min(column(table, "time", "iip3")[-1] for table in runs)
    found = two_tone(runs, F_RF, IIP3_SETTLE, stop, "iip3")
    print(f"channel {F_RF / 1e6:.1f} MHz, tones at +{TONE_OFFSETS[0] / 1e6:.0f} and +{TONE_OFFSETS[1] / 1e6:.0f} MHz, "
          f"fit from {1e9 * IIP3_SETTLE:.0f} to {1e9 * stop:.0f} ns")
    report({"tone_dbm": found["tone_dbm"]})
    for branch in ("i", "q"):
        report({f"{name}_{branch}_{unit}": found[f"{name}_{branch}_{unit}"]
                for name, unit in (("gain", "db"), ("fund", "mv"), ("im3", "uv"))})
        report({"iip3_dbm": found[f"iip3_{branch}_dbm"]})


# ----------------------------------------------------------------------------
# Strike
# ----------------------------------------------------------------------------
def double_exponential(time, charge, rise, fall, start):
    """Strike current Q/(tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)) from start on, zero before."""
    since = np.maximum(np.asarray(time, float) - start, 0.0)
    return charge / (fall - rise) * (np.exp(-since / fall) - np.exp(-since / rise))


def charge(time, current):
    """Charge of a current waveform, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.size != current.size:
        raise WaveformError("a current needs two or more samples, one value each")
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def strike_start(time, current, path=""):
    """Time of the last sample before the strike current leaves zero."""
    on = np.flatnonzero(np.abs(current) > 1e-9)
    if not on.size:
        raise WaveformError(f"{path}: the strike current never leaves zero")
    if on[0] == 0:
        raise WaveformError(f"{path}: the strike current is on from the first sample")
    return float(time[on[0] - 1])


def recovery(time, struck, twin, start, limit=STRIKE_LIMIT, hold=STRIKE_HOLD, path=""):
    """(recovery time, largest excursion) of one output against its unstruck twin after start.

    The recovery ends where the difference last comes back within limit,
    interpolated between samples; the run must then go on for hold.
    """
    time, struck, twin = (np.asarray(values, float) for values in (time, struck, twin))
    if not time.size or time.size != struck.size or time.size != twin.size:
        raise WaveformError(f"{path}: the struck and unstruck waveforms need the same samples, one or more")
    after = time >= start
    if not after.any() or time[-1] - start < hold:
        raise WaveformError(f"{path}: the run ends less than {1e9 * hold:.0f} ns after the strike")
    time, error = time[after], np.abs(struck[after] - twin[after])
    outside = np.flatnonzero(error > limit)
    if not outside.size:
        return 0.0, float(error.max())
    last = outside[-1]
    if last == time.size - 1:
        raise WaveformError(f"{path}: the IF is still {1e3 * error[-1]:.1f} mV from its twin at the end of the run")
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    back = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - back < hold:
        raise WaveformError(f"{path}: the IF came back {1e9 * (back - start):.1f} ns after the strike, "
                            f"less than {1e9 * hold:.0f} ns before the run ends, too late to show that it stays")
    return float(back - start), float(error.max())


def strike_figures(table, path=""):
    """Recovery of I and Q, the worst of them, the largest excursion and the strike's charge."""
    time = column(table, "time", path)
    current = column(table, "strike", path)
    start = strike_start(time, current, path)
    delivered = charge(time, current)
    if abs(delivered / STRIKE_CHARGE - 1) > 0.02:
        raise WaveformError(f"{path}: the strike delivers {1e12 * delivered:.4g} pC, not {1e12 * STRIKE_CHARGE:.2f} pC")
    found = {}
    for branch in ("i", "q"):
        found[branch] = recovery(time, column(table, f"if{branch}_struck", path), column(table, f"if{branch}_twin", path),
                                 start, path=f"{path}, {branch.upper()} output")
    last = max(found, key=lambda branch: found[branch][0])
    return {
        "strike_ns": 1e9 * start,
        "strike_charge_pc": 1e12 * delivered,
        "recovery_i_ns": 1e9 * found["i"][0],
        "recovery_q_ns": 1e9 * found["q"][0],
        "excursion_i_mv": 1e3 * found["i"][1],
        "excursion_q_mv": 1e3 * found["q"][1],
        "excursion_mv": 1e3 * max(found["i"][1], found["q"][1]),
        "recovery_ns": 1e9 * found[last][0],
    }, last.upper()


def strike(folder):
    table = read_table(Path(folder) / "strike.txt")
    found, last = strike_figures(table, "strike.txt")
    rf_in = column(table, "rf_in_struck") - column(table, "rf_in_twin")
    print(f"rf_in falls {-1e3 * rf_in.min():.0f} mV below its twin at most; the {last} output recovered last")
    report(found)


BENCHES = {"iip3": iip3, "strike": strike}


def run(argv):
    return post(argv, BENCHES, "blixer.stretch")


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
