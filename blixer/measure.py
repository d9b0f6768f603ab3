# ============================================================================
# measure.py : figures of the rx, main and noise benches
# ============================================================================
"""Post scripts of the transistor benches: each reads the files that its deck wrote and prints 'name = number'."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, column, db20, phasors, read_table, reversed_phasors

F_IF = 2e6                  # low IF, LO below the channel
Z_PORT = 50.0
RESIDUAL_LIMIT_MV = 5.0     # offset after ready beyond which calibration did not do its job
READY_LIMIT_NS = 1000.0
FIT_WINDOW = 200e-9         # sine fits: 0.4 IF periods, after settling
RX_SETTLE = 40e-9           # reversed pairs: the LO's start and the tone's own have settled by then
RX_STOP = 80e-9             # rx: end of the gain window at every channel
IQ_CHANNEL = 2.44e9         # rx: the channel whose run goes on for the I/Q balance
IQ_START = 320e-9           # rx: five time constants of the stack balance's settling at its slowest corner
IQ_SHIFT = 10e-9            # rx: the second window starts this much earlier
IQ_LENGTH = 20e-9           # rx: shortest I/Q window
STRETCH = 30e-9             # main: no tone for this long after ready, for the residual offset
TONE_SETTLE = 50e-9         # main: the tone's own start, left out of the gain fit
TAIL = 150e-9               # main: shortest run after ready that gives the final bias currents
FINAL_AVERAGE = 20e-9       # main: final bias currents, mean over the end of the run
MATCH_WINDOW = 20e-9        # match: the last 20 ns of each run


# ----------------------------------------------------------------------------
# Receive path
# ----------------------------------------------------------------------------
def conversion(table, f_rf, start, stop, path=""):
    """Gain, I/Q phase and input match of one channel from a receive transient."""
    f_lo = f_rf - F_IF
    time = column(table, "time", path)
    _, (pin, pin_lo) = phasors(time, column(table, "pin", path), [f_rf, f_lo], start, stop)
    _, (port_current, _) = phasors(time, column(table, "iport", path), [f_rf, f_lo], start, stop)
    offset_i, (if_i,) = phasors(time, column(table, "ifi", path), [F_IF], start, stop)
    offset_q, (if_q,) = phasors(time, column(table, "ifq", path), [F_IF], start, stop)
    if abs(pin) == 0 or abs(port_current) == 0:
        raise WaveformError(f"{path}: no RF tone at the pin")
    impedance = pin / port_current
    reflection = (impedance - Z_PORT) / (impedance + Z_PORT)
    return {
        "gain_i_db": db20(abs(if_i) / abs(pin)),
        "gain_q_db": db20(abs(if_q) / abs(pin)),
        "iq_phase_deg": math.degrees(np.angle(if_q / if_i)),
        "s11_db": db20(abs(reflection)),
        "offset_i_mv": 1e3 * offset_i,
        "offset_q_mv": 1e3 * offset_q,
        "lo_at_pin_mv": 1e3 * abs(pin_lo),
    }


def swing(table, start, stop, path=""):
    """DR-1 and DR-2 figures: RF node division and the excursions of rf_p and rf_n at phase changes."""
    time = column(table, "time", path)
    inside = (time >= start) & (time <= stop)
    rf_p, rf_n = column(table, "rfp", path)[inside], column(table, "rfn", path)[inside]
    return {
        "rf_p_dip_mv": 1e3 * (np.median(rf_p) - rf_p.min()),
        "rf_n_rise_mv": 1e3 * (rf_n.max() - np.median(rf_n)),
        "rf_p_mean_v": float(rf_p.mean()),
        "rf_n_mean_v": float(rf_n.mean()),
    }


def reversed_conversion(positive, negative, f_rf, start, stop, path=""):
    """Gain and input match from two receive runs with the tone's sign reversed."""
    f_lo = f_rf - F_IF

    def phasor(name, frequencies):
        pair = [(column(table, "time", path), column(table, name, path)) for table in (positive, negative)]
        return reversed_phasors(*pair, frequencies, start, stop)[0]

    pin = phasor("pin", [f_rf, f_lo])
    port_current = phasor("iport", [f_rf, f_lo])
    if_i = phasor("ifi", [F_IF, f_rf, f_rf + f_lo])
    if_q = phasor("ifq", [F_IF, f_rf, f_rf + f_lo])
    if abs(pin) == 0 or abs(port_current) == 0:
        raise WaveformError(f"{path}: no RF tone at the pin")
    impedance = pin / port_current
    reflection = (impedance - Z_PORT) / (impedance + Z_PORT)
    return {
        "gain_i_db": db20(abs(if_i) / abs(pin)),
        "gain_q_db": db20(abs(if_q) / abs(pin)),
        "s11_db": db20(abs(reflection)),
    }


def iq_balance(positive, negative, f_rf, start, stop, path=""):
    """I/Q phase (Q against I, degrees) and gain balance (I over Q, dB) of a reversed pair over [start, stop]."""
    f_lo = f_rf - F_IF
    found = []
    for name in ("ifi", "ifq"):
        pair = [(column(table, "time", path), column(table, name, path)) for table in (positive, negative)]
        found.append(reversed_phasors(*pair, [F_IF, f_rf, f_rf + f_lo], start, stop)[0])
    if_i, if_q = found
    if abs(if_i) == 0 or abs(if_q) == 0:
        raise WaveformError(f"{path}: no IF tone on {'I' if abs(if_i) == 0 else 'Q'}")
    return {"iq_phase_deg": math.degrees(np.angle(if_q / if_i)), "iq_gain_balance_db": db20(abs(if_i) / abs(if_q))}


def slowest_mode(time, values, start, stop, step=2e-9):
    """Time constant in s of the slowest decaying mode of values over [start, stop].

    The waveform is averaged over bins of one step, which keeps LO ripple
    out when the step is a whole number of LO periods, and differenced,
    which removes its final value. A matrix pencil then gives the modes
    above a thousandth of the largest, three at most: the settling's complex
    pair and one faster mode beside it.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    edges = start + step * np.arange(int((stop - start) / step * (1 + 1e-9)) + 1)
    if edges.size < 13 or time[0] > start or time[-1] < edges[-1] * (1 - 1e-9):
        raise WaveformError(f"the span {start:.4g} to {stop:.4g} s is too short or not inside the run")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    binned = np.diff(np.interp(edges, time, integral)) / step
    if np.ptp(binned) <= 1e-9 * np.max(np.abs(binned)):
        raise WaveformError("the waveform does not settle at all: it is constant")
    change = np.diff(binned)
    rows = change.size // 3
    hankel = np.array([change[index:index + change.size - rows] for index in range(rows + 1)]).T
    _, weights, right = np.linalg.svd(hankel, full_matrices=False)
    order = min(3, int(np.sum(weights > 1e-3 * weights[0])))
    space = right[:order].T
    poles = np.linalg.eigvals(np.linalg.pinv(space[:-1]) @ space[1:])
    decaying = [pole for pole in poles if 0 < abs(pole) < 1]
    if not decaying:
        raise WaveformError("no decaying mode was found")
    return float(-step / np.log(max(abs(pole) for pole in decaying)))


def settled_balance(positive, negative, f_rf, start, stop, path=""):
    """I/Q balance and gains from [start, stop], the movement from a window IQ_SHIFT earlier, and the stack's settling."""
    if stop < (start + IQ_LENGTH) * (1 - 1e-9):
        raise WaveformError(f"{path}: the run ends at {1e9 * stop:.0f} ns, short of the I/Q window from {1e9 * start:.0f} ns")
    later = iq_balance(positive, negative, f_rf, start, stop, path)
    earlier = iq_balance(positive, negative, f_rf, start - IQ_SHIFT, stop, path)
    gains = reversed_conversion(positive, negative, f_rf, start, stop, path)
    time = column(positive, "time", path)
    common = 0.5 * (column(positive, "balx", path) + np.interp(time, column(negative, "time", path), column(negative, "balx", path)))
    tau = slowest_mode(time, common, RX_SETTLE / 2, stop, 5 / (f_rf - F_IF))
    turn = (later["iq_phase_deg"] - earlier["iq_phase_deg"] + 180) % 360 - 180
    return {
        **later,
        "iq_phase_shift_deg": abs(turn),
        "iq_balance_shift_db": abs(later["iq_gain_balance_db"] - earlier["iq_gain_balance_db"]),
        "settled_gain_i_db": gains["gain_i_db"],
        "settled_gain_q_db": gains["gain_q_db"],
        "stack_tau_ns": 1e9 * tau,
        "iq_start_taus": start / tau,
    }


def rx(folder):
    folder = Path(folder)
    frequency = os.environ.get("SIGNOFF_FRF")
    if frequency is None:
        raise WaveformError("SIGNOFF_FRF is not set, so the channel is unknown")
    f_rf = float(frequency)
    positive, negative = (read_table(folder / f"rx_{name}.txt") for name in ("pos", "neg"))
    time = column(positive, "time", "rx_pos.txt")
    end = min(time[-1], column(negative, "time", "rx_neg.txt")[-1])
    start, stop = RX_SETTLE, RX_STOP
    if end < stop * (1 - 1e-9):
        raise WaveformError(f"rx: the runs end at {1e9 * end:.1f} ns, short of the gain window's {1e9 * stop:.0f} ns")
    found = reversed_conversion(positive, negative, f_rf, start, stop, "rx")
    found |= swing(positive, start, stop, "rx_pos.txt")
    inside = (time >= start) & (time <= stop)
    found |= reversed_offset(positive, negative, start, stop)
    found["supply_mw"] = 1e3 * float(np.mean(column(positive, "psupply", "rx_pos.txt")[inside]))
    found["stack_surplus_ua"] = 1e6 * float(np.mean(column(positive, "isurplus", "rx_pos.txt")[inside]))
    pair = [(column(table, "time"), column(table, name)) for name in ("rfp", "pin") for table in (positive, negative)]
    rf_p = reversed_phasors(pair[0], pair[1], [f_rf], start, stop)[0]
    pin = reversed_phasors(pair[2], pair[3], [f_rf], start, stop)[0]
    found["rf_p_over_pin_db"] = db20(abs(rf_p) / abs(pin))
    if abs(f_rf - IQ_CHANNEL) < 1e6:
        found |= settled_balance(positive, negative, f_rf, IQ_START, end, "rx")
    print(f"channel {f_rf / 1e6:.1f} MHz")
    report(found)


def reversed_offset(positive, negative, start, stop):
    """IF offsets in mV, the mean of the two runs over [start, stop].

    The window holds a fraction of an IF period, so one run's mean carries
    the tone's own; the tone's sign is reversed in the other run and its
    odd-order response cancels in the sum.
    """
    time = column(positive, "time", "rx_pos.txt")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise WaveformError(f"rx: the window {start:.4g} to {stop:.4g} s holds too few samples")
    found = {}
    for name in ("ifi", "ifq"):
        other = np.interp(time[inside], column(negative, "time", "rx_neg.txt"), column(negative, name, "rx_neg.txt"))
        found[f"offset_{name[-1]}_mv"] = 1e3 * float(np.mean(0.5 * (column(positive, name, "rx_pos.txt")[inside] + other)))
    return found


def reflection(positive, negative, f_rf, start, stop, path=""):
    """S11 in dB from the pin voltage and port current of two runs with the tone's sign reversed."""
    pair = lambda name: [(column(table, "time", path), column(table, name, path)) for table in (positive, negative)]
    pin = reversed_phasors(*pair("pin"), [f_rf], start, stop)[0]
    port_current = reversed_phasors(*pair("iport"), [f_rf], start, stop)[0]
    if abs(pin) == 0 or abs(port_current) == 0:
        raise WaveformError(f"{path}: no RF tone at the pin")
    impedance = pin / port_current
    return db20(abs((impedance - Z_PORT) / (impedance + Z_PORT)))


def match(folder):
    folder = Path(folder)
    frequency = os.environ.get("SIGNOFF_FRF")
    if frequency is None:
        raise WaveformError("SIGNOFF_FRF is not set, so the channel is unknown")
    positive, negative = (read_table(folder / f"match_{name}.txt") for name in ("pos", "neg"))
    stop = min(column(positive, "time")[-1], column(negative, "time")[-1])
    print(f"channel {float(frequency) / 1e6:.1f} MHz")
    report({"s11_db": reflection(positive, negative, float(frequency), stop - MATCH_WINDOW, stop, "match")})


# ----------------------------------------------------------------------------
# Wake-up and whole function
# ----------------------------------------------------------------------------
def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def ready_time(table, vdd, path=""):
    """(enable rise, ready rise) of the last start: ready's first rise after enable's last rise before it."""
    time = column(table, "time", path)
    enables = crossings(time, column(table, "enable", path), vdd / 2)
    readies = crossings(time, column(table, "ready", path), vdd / 2)
    if not enables.size:
        raise WaveformError(f"{path}: enable never rises")
    starts = [(enable, next((ready for ready in readies if ready > enable), None)) for enable in enables]
    enable, ready = starts[-1]
    falls = crossings(time, column(table, "enable", path), vdd / 2, rising=False)
    if ready is not None and np.any((falls > enable) & (falls < ready)):
        ready = None
    return enable, ready


def settled_residual(table, start, stop, path=""):
    """Mean differential IF voltage of I and Q over a window, in mV."""
    time = column(table, "time", path)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise WaveformError(f"{path}: the window {start:.4g} to {stop:.4g} s holds too few samples")
    return [1e3 * float(np.mean(column(table, name, path)[inside])) for name in ("ifi", "ifq")]


def bias_error(table, at, final_start, final_stop, names, path="", average=4e-9):
    """Worst error, in percent of final, of each named current at the time at.

    Both values are means over a window (the last `average` before at, and
    final_start to final_stop), so that LO ripple on the stack currents is
    not taken for an error.
    """
    time = column(table, "time", path)
    inside = (time >= final_start) & (time <= final_stop)
    before = (time >= at - average) & (time <= at)
    if inside.sum() < 2 or before.sum() < 2:
        raise WaveformError(f"{path}: too few samples to average a current before {at:.4g} s or at the end")
    errors = {}
    for name in names:
        values = column(table, name, path)
        final = float(np.mean(values[inside]))
        if final == 0:
            raise WaveformError(f"{path}: {name} is zero at the end of the run")
        errors[name] = 100 * abs(float(np.mean(values[before])) - final) / abs(final)
    worst = max(errors, key=errors.get)
    return worst, errors[worst], errors


def tone_start(table, path=""):
    """Time at which the RF source first leaves zero."""
    time, tone = column(table, "time", path), column(table, "tone", path)
    on = np.flatnonzero(np.abs(tone) > 1e-9)
    if not on.size:
        raise WaveformError(f"{path}: the RF tone never starts")
    return float(time[max(on[0] - 1, 0)])


def tone_gain(table, f_rf, start, stop, offsets, path=""):
    """Gain of I and Q to a tone over [start, stop], the IF offsets taken from a stretch before the tone.

    The window is a fraction of an IF period, so the offsets measured with
    no tone are subtracted and the fit has no baseline terms of its own.
    A term decaying over 10 to 20 ns follows the tone's start, a few mV at
    20 ns, and its size depends on the IF phase at the start, so main's fit
    begins TONE_SETTLE after the tone.
    """
    f_lo = f_rf - F_IF
    time = column(table, "time", path)
    _, (pin, _) = phasors(time, column(table, "pin", path), [f_rf, f_lo], start, stop)
    if abs(pin) == 0:
        raise WaveformError(f"{path}: no RF tone at the pin")
    gains = {}
    for name, offset in zip(("ifi", "ifq"), offsets):
        _, (tone, *_) = phasors(time, column(table, name, path) - offset, [F_IF, f_rf, f_rf + f_lo], start, stop, baseline=False)
        gains[name] = db20(abs(tone) / abs(pin))
    return gains["ifi"], gains["ifq"]


def main(folder):
    path = Path(folder) / "main.txt"
    table = read_table(path)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    f_rf = float(os.environ.get("SIGNOFF_FRF", "2.44e9"))
    time = column(table, "time", path)
    stop = time[-1]
    enable, ready = ready_time(table, vdd, path)
    if ready is None or (ready - enable) * 1e9 > READY_LIMIT_NS:
        print("ready did not rise within 1 us of the last enable rise, so no figure is given")
        return
    tone_on = tone_start(table, path)
    if tone_on < ready + STRETCH:
        raise WaveformError(f"{path}: the tone starts {1e9 * (tone_on - ready):.1f} ns after ready, "
                            f"short of the {1e9 * STRETCH:.0f} ns stretch that gives the residual offset")
    if stop < ready + TAIL:
        raise WaveformError(f"{path}: the run ends {1e9 * (stop - ready):.0f} ns after ready, "
                            f"short of the {1e9 * TAIL:.0f} ns tail that gives the final bias currents")

    for number, (when, value_i, value_q) in enumerate(strobe_inputs(table, vdd, path)):
        print(f"strobe {number} at {when * 1e9:.1f} ns: comparator input I {value_i:.3f} mV, Q {value_q:.3f} mV")
    settling_of_search(table, vdd, Path(folder).name, path)
    currents = [name for name in table if name.startswith("ib_")]
    if not currents:
        raise WaveformError(f"{path}: no bias current columns (ib_*)")
    _, error, errors = bias_error(table, ready, stop - FINAL_AVERAGE, stop, currents, path)
    for name, value in errors.items():
        print(f"{name} error at ready {value:.3g} %")
    residual_i, residual_q = settled_residual(table, ready + 5e-9, tone_on, path)
    report({"residual_i_mv": residual_i, "residual_q_mv": residual_q, "bias_error_pct": error})
    if max(abs(residual_i), abs(residual_q)) > RESIDUAL_LIMIT_MV:
        print(f"the IF offset after ready is over {RESIDUAL_LIMIT_MV} mV, so calibration failed and no ready time or gain is given")
        return
    report({"t_ready_ns": 1e9 * (ready - enable)})
    gain_i, gain_q = tone_gain(table, f_rf, tone_on + TONE_SETTLE, stop, (1e-3 * residual_i, 1e-3 * residual_q), path)
    report({"gain_db": gain_i})
    report({"gain_db": gain_q})


def settling_of_search(table, vdd, corner, path=""):
    """Print each read strobe beside the value its trial code settles to, from the kept settled run."""
    from . import settled
    kept, reason = settled.kept_values(corner)
    if kept is None:
        print(f"settling of the search not compared: {reason}")
        return
    try:
        lines, worst = settled.compare(table, vdd, kept, path)
    except WaveformError as error:
        print(f"settling of the search not compared: {error}")
        return
    for line in lines:
        print(line)
    report({"strobe_settling_steps": worst})


def strobe_inputs(table, vdd, path=""):
    """(time, I, Q) differential comparator input in mV at each rising clock edge while the clock is enabled."""
    time = column(table, "time", path)
    edges = crossings(time, column(table, "clk", path), vdd / 2)
    gate = column(table, "cmp_clk_en", path)
    found = []
    for edge in edges:
        if np.interp(edge, time, gate) > vdd / 2:
            found.append((edge, *(1e3 * float(np.interp(edge, time, column(table, name, path))) for name in ("cmpi", "cmpq"))))
    return found


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23
FOLDING = math.pi ** 2 / 8      # 25% mixer, RF-side sources
RF_SIDE = re.compile(r"\.xcore\.|\.xbias\.|\.xbal\.|xboard\.r(match|bond)\b")
IF_SIDE = re.compile(r"\.xload_|\.xdac_|\.xcmp_")
SOURCE = re.compile(r"xboard\.rport\b")
BENCH = re.compile(r"\bxlo\.rlo")          # LO source resistors: the bench's, not the receiver's


def noise_lines(path):
    """{name: density in V/sqrt(Hz)} of the onoise_ vectors that ngspice printed, device totals only."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines() if Path(path).is_file() else []:
        match = re.match(r"\s*(onoise_\S.*?)\s*=\s*(\S+)\s*$", line)
        if match and match[1] != "onoise_spectrum":
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise WaveformError(f"{path}: unreadable noise line: {line.strip()}") from None
    if not found:
        raise WaveformError(f"{path}: no noise contributions")
    # A name that extends another name by _something is one generator of that device.
    return {name: value for name, value in found.items()
            if not any(name != other and name.startswith(other + "_") for other in found)}


def noise_groups(contributions, run="rf", path=""):
    """Squared output densities summed as source, RF side, IF side and bench.

    In the RF-side run (one LO phase held, at the channel) only the RF
    devices count, since the IF stages' noise at the channel frequency is
    not converted. In the IF-side run (every LO phase low, at the IF) no
    switch joins an RF node to the mixer nodes, so every device of the
    receiver counts as IF side.
    """
    groups = {"source": 0.0, "rf": 0.0, "if": 0.0, "bench": 0.0}
    for name, density in contributions.items():
        if SOURCE.search(name):
            group = "source"
        elif BENCH.search(name):
            group = "bench"
        elif run == "if":
            group = "if"
        else:
            group = "rf" if RF_SIDE.search(name) else "if" if IF_SIDE.search(name) else None
        if group is None:
            if density == 0:
                continue
            raise WaveformError(f"{path}: {name} belongs to no group of the noise estimate")
        groups[group] += density ** 2
    if run == "rf" and groups["source"] <= 0:
        raise WaveformError(f"{path}: the source resistor makes no noise at the output")
    return groups


def source_units(gain, temperature):
    """Output noise density squared of the matched 50 ohm source over both sidebands, 2 G^2 k T R."""
    return 2 * gain ** 2 * BOLTZMANN * temperature * Z_PORT


def noise_figure(rf_groups, if_groups, gain, temperature):
    """DSB noise factor: RF side folded by pi^2/8, IF side against the source over both sidebands."""
    rf_units = FOLDING * rf_groups["rf"] / rf_groups["source"]
    if_units = if_groups["if"] / source_units(gain, temperature)
    return {"nf_dsb_db": 10 * math.log10(1 + rf_units + if_units),
            "rf_side_units": rf_units, "if_side_units": if_units}


def largest(rf_lines, if_lines, gain, temperature, count=5):
    """The count largest contributors, in units of the source's noise, as (name, side, units)."""
    source = sum(density ** 2 for name, density in rf_lines.items() if SOURCE.search(name))
    if source <= 0:
        raise WaveformError("the source resistor makes no noise at the output")
    found = [(name, "rf", FOLDING * density ** 2 / source) for name, density in rf_lines.items()
             if RF_SIDE.search(name) and not SOURCE.search(name)]
    found += [(name, "if", density ** 2 / source_units(gain, temperature)) for name, density in if_lines.items()
              if not SOURCE.search(name) and not BENCH.search(name)]
    return sorted(found, key=lambda item: item[2], reverse=True)[:count]


def noise(folder):
    folder = Path(folder)
    rf_lines, if_lines = noise_lines(folder / "noise_rf.txt"), noise_lines(folder / "noise_if.txt")
    rf_groups = noise_groups(rf_lines, "rf", "noise_rf.txt")
    if_groups = noise_groups(if_lines, "if", "noise_if.txt")
    positive, negative = (read_table(folder / f"noise_gain_{name}.txt") for name in ("pos", "neg"))
    stop = min(column(positive, "time")[-1], column(negative, "time")[-1])
    found = reversed_conversion(positive, negative, 2.44e9, RX_SETTLE, stop, "noise_gain")
    gain = 10 ** (found["gain_i_db"] / 20)
    temperature = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    for rank, (name, side, units) in enumerate(largest(rf_lines, if_lines, gain, temperature), 1):
        print(f"contributor {rank}: {name} ({side} side) {units:.3g} units")
    report({"gain_used_db": found["gain_i_db"], **noise_figure(rf_groups, if_groups, gain, temperature)})


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


BENCHES = {"rx": rx, "main": main, "match": match, "noise": noise}


def post(argv, benches, module):
    """A bench's post script: the named bench's figures from its run folder, $SIGNOFF_DIR."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](folder)
    except WaveformError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


def run(argv):
    return post(argv, BENCHES, "blixer.measure")


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
