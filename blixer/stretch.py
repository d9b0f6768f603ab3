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
IIP3_RUNS = 8                       # iip3: run k turns tone 1 by k / 8 of a turn and tone 2 back as far
IIP3_PRODUCT = (2, -1)              # iip3: 2 f1 - f2, by its order in each tone
IIP3_SETTLE = 70e-9                 # iip3: fit from here to the end of the runs
IIP3_PHASE_SLIP = 0.5               # iip3: degrees a tone may stray from the plan's phase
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


def plan(count=IIP3_RUNS):
    """Phases (tone 1, tone 2) of each run in radians: tone 1 turned by 2 pi k / count, tone 2 back as far."""
    return [(2 * np.pi * index / count, -2 * np.pi * index / count) for index in range(count)]


def aliases(phases, order, highest=3):
    """Orders (m, n) up to |m| + |n| = highest that the runs' weighting for order keeps beside it.

    A product in which tone 1 appears m times and tone 2 n times turns by
    m a_k + n b_k in run k. Weighted by exp(-j (m0 a_k + n0 b_k)), the runs
    sum to zero for every order but those whose turns match order's in
    every run.
    """
    kept = []
    for first in range(-highest, highest + 1):
        for second in range(-highest + abs(first), highest - abs(first) + 1):
            if (first, second) == tuple(order):
                continue
            turns = [(first - order[0]) * one + (second - order[1]) * two for one, two in phases]
            if abs(sum(np.exp(1j * turn) for turn in turns)) > 1e-6 * len(phases):
                kept.append((first, second))
    return kept


def cycled(runs, phases, name, order, frequencies, start, stop, step=2e-12, path=""):
    """Complex peak phasors of the part of a waveform in which the tones appear order times.

    Run k has tone 1 turned by a_k and tone 2 by b_k. Their sum weighted by
    exp(-j (m a_k + n b_k)), times 2 / N, keeps the products of order
    (m, n) as A exp(j 2 pi f t), with those of the aliases of order (which
    must be among the frequencies fitted). The settling, the offset, the
    LO ripple and every other product cancel, transients included. What
    is left is fitted with the given frequencies over [start, stop].
    """
    if len(runs) != len(phases) or not runs:
        raise WaveformError(f"{path}: {len(runs)} runs for a plan of {len(phases)}")
    total = 0
    for table, (one, two) in zip(runs, phases):
        grid, sampled = uniform(column(table, "time", path), column(table, name, path), start, stop, step)
        total = total + sampled * np.exp(-1j * (order[0] * one + order[1] * two))
    basis = np.column_stack([np.exp(2j * np.pi * frequency * grid) for frequency in frequencies])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise WaveformError(f"{path}: the window is too short to tell the frequencies apart")
    solution, *_ = np.linalg.lstsq(basis, 2 * total / len(runs), rcond=None)
    return list(solution)


def lines(phases, order, first, second, lowest, path=""):
    """Frequencies to fit for order: its own, then its aliases', which must all be of order lowest or more."""
    found = [order[0] * first + order[1] * second]
    for alias in aliases(phases, order):
        if abs(alias[0]) + abs(alias[1]) < lowest:
            raise WaveformError(f"{path}: the runs do not cancel order {alias} beside order {tuple(order)}")
        frequency = alias[0] * first + alias[1] * second
        if abs(frequency - found[0]) < 1e3:
            raise WaveformError(f"{path}: order {alias} falls on order {tuple(order)} at {frequency / 1e6:.3g} MHz")
        if all(abs(frequency - other) >= 1e3 for other in found):
            found.append(frequency)
    return found


def tone_phases(runs, tones, start, stop, path=""):
    """Each run's tone phases at the source, relative to the first run's, in radians."""
    found = []
    for table in runs:
        _, emf = phasors(column(table, "time", path), column(table, "emf", path), tones, start, stop)
        if not all(abs(value) > 0 for value in emf):
            raise WaveformError(f"{path}: a run has no tone at the source")
        found.append(emf)
    return [tuple(float(np.angle(value / first)) for value, first in zip(emf, found[0])) for emf in found]


def two_tone(runs, f_rf, start, stop, path=""):
    """Tone level, gain, fundamental, product and IIP3 of I and Q from runs with the tones turned by plan().

    Tone 2 turns back as tone 1 turns on, so a product turns by its order
    in tone 1 less its order in tone 2, which is odd only when its whole
    order is. Every even-order product then cancels beside 2 f1 - f2,
    among them the second-order content of tone 1 and its slow transients.
    Its third-order aliases, 2 f2 - f1 through the LO's first harmonic and
    3 f1 and 3 f2 through its third, are fitted beside it.
    """
    phases = plan()
    if len(runs) != len(phases):
        raise WaveformError(f"{path}: {len(runs)} runs, not {len(phases)}")
    f_lo = f_rf - F_IF
    tones = [f_rf + offset for offset in TONE_OFFSETS]
    first, second = (tone - f_lo for tone in tones)
    if IIP3_PRODUCT[0] * first + IIP3_PRODUCT[1] * second <= 0:
        raise WaveformError(f"{path}: the product 2 f1 - f2 falls at or below DC")
    for index, (turned, planned) in enumerate(zip(tone_phases(runs, tones, start, stop, path), phases)):
        for tone, (found, asked) in enumerate(zip(turned, planned), 1):
            slip = math.degrees(math.remainder(found - asked, 2 * math.pi))
            if abs(slip) > IIP3_PHASE_SLIP:
                raise WaveformError(f"{path}: run {index} turns tone {tone} by {math.degrees(found):.1f} degrees, "
                                    f"not {math.degrees(asked):.1f}")
    time = column(runs[0], "time", path)
    _, emf = phasors(time, column(runs[0], "emf", path), tones, start, stop)
    levels = [available_dbm(abs(value)) for value in emf]
    if abs(levels[0] - levels[1]) > 0.1:
        raise WaveformError(f"{path}: the tones differ by {abs(levels[0] - levels[1]):.2f} dB at the source")
    tone_dbm = sum(levels) / 2
    pin = abs(cycled(runs, phases, "pin", (1, 0), lines(phases, (1, 0), *tones, 1, path), start, stop, path=path)[0])
    if pin == 0:
        raise WaveformError(f"{path}: no tone at the pin")
    found = {"tone_dbm": tone_dbm}
    for branch in ("i", "q"):
        fundamental = abs(cycled(runs, phases, f"if{branch}", (1, 0), lines(phases, (1, 0), first, second, 1, path),
                                 start, stop, path=path)[0])
        third = abs(cycled(runs, phases, f"if{branch}", IIP3_PRODUCT, lines(phases, IIP3_PRODUCT, first, second, 3, path),
                           start, stop, path=path)[0])
        found |= {
            f"gain_{branch}_db": db20(fundamental / pin),
            f"fund_{branch}_mv": 1e3 * fundamental,
            f"im3_{branch}_uv": 1e6 * third,
            f"iip3_{branch}_dbm": intercept(tone_dbm, fundamental, third),
        }
    found["iip3_dbm"] = min(found["iip3_i_dbm"], found["iip3_q_dbm"])
    return found


def iip3(folder):
    folder = Path(folder)
    runs = [read_table(folder / f"iip3_{index}.txt") for index in range(IIP3_RUNS)]
    stop = min(column(table, "time", "iip3")[-1] for table in runs)
    found = two_tone(runs, F_RF, IIP3_SETTLE, stop, "iip3")
    print(f"channel {F_RF / 1e6:.1f} MHz, tones at +{TONE_OFFSETS[0] / 1e6:.0f} and +{TONE_OFFSETS[1] / 1e6:.0f} MHz, "
          f"{IIP3_RUNS} runs, fit from {1e9 * IIP3_SETTLE:.0f} to {1e9 * stop:.0f} ns")
    report({name: found[name] for name in ("tone_dbm", "gain_i_db", "fund_i_mv", "im3_i_uv", "iip3_i_dbm",
                                           "gain_q_db", "fund_q_mv", "im3_q_uv", "iip3_q_dbm", "iip3_dbm")})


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
