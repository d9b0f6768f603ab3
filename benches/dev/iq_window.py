# ============================================================================
# iq_window.py : I/Q balance against window start, slow IF modes
# ============================================================================
"""Reads iq_window_tb's reversed pair in $SIGNOFF_DIR (or the folder given)
and prints the I/Q phase and gain balance against the window's start, the
slowest time constants of the tone's start in the IF pins and in the nodes
of the candidate slow modes, and the operating point's own settling."""
import os
import sys
from pathlib import Path

import numpy as np

from blixer.measure import F_IF, iq_balance, slowest_mode
from blixer.waveform import WaveformError, column, read_table, uniform

STEP = 10e-9            # window starts
LENGTH = 40e-9          # rx's window length
TAIL_START = 250e-9     # steady tone fitted from here to the end
GAIN_PATHS = ("vbp", "balx", "mixcm", "ipcs", "tail4")
CANDIDATES = ("mixi", "mixq", "o1i", "mixcm", "vbp", "balx", "cmoi", "ifcmi", "tail4", "tail3", "ipcs")


def odd(positive, negative, name, start, stop, step=0.1e-9):
    grid, upper = uniform(column(positive, "time"), column(positive, name), start, stop, step)
    _, lower = uniform(column(negative, "time"), column(negative, name), start, stop, step)
    return grid, 0.5 * (upper - lower), 0.5 * (upper + lower)


def steady(grid, values, f_rf, start):
    """The IF tone fitted from start to the end, extended over the whole grid."""
    f_lo = f_rf - F_IF
    inside = grid >= start
    columns = []
    for frequency in (F_IF, f_rf, f_rf + f_lo):
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis[inside], values[inside], rcond=None)
    return basis[:, :2] @ solution[:2], basis[:, 2:] @ solution[2:]


def decay(grid, values, start, stop):
    """Time constant of the slowest mode: a*exp(-t/tau) + b fitted over [start, stop], tau on a grid."""
    inside = (grid >= start) & (grid <= stop)
    best = None
    for tau in np.geomspace(2e-9, 2e-6, 600):
        basis = np.column_stack([np.exp(-(grid[inside] - start) / tau), np.ones(inside.sum())])
        solution, residual, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
        error = float(np.sum((basis @ solution - values[inside]) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, solution[0])
    return best[1], best[2]


def explained(grid, positive, negative, settling, f_rf, name, stop):
    """Share of the IF pins' tail, 80 to 250 ns, that a gain and phase modulated by this node's settling explains."""
    for branch in ("ifi", "ifq"):
        _, signal, _ = odd(positive, negative, branch, 0.0, stop)
        tone, ripple = steady(grid, signal, f_rf, TAIL_START)
        rest = signal - tone - ripple
        inside = (grid >= 80e-9) & (grid <= TAIL_START)
        quadrature = np.gradient(tone, grid) / (2 * np.pi * F_IF)
        basis = np.column_stack([settling[inside] * tone[inside], settling[inside] * quadrature[inside]])
        solution, *_ = np.linalg.lstsq(basis, rest[inside], rcond=None)
        share = 1 - np.sum((basis @ solution - rest[inside]) ** 2) / np.sum(rest[inside] ** 2)
        print(f"  {branch} tail from 80 ns explained by {name}'s settling: {100 * share:.1f}%")


def main(folder):
    folder = Path(folder)
    positive, negative = (read_table(folder / f"iq_window_{name}.txt") for name in ("pos", "neg"))
    f_rf = float(os.environ.get("SIGNOFF_FRF", "2.44e9"))
    stop = min(column(positive, "time")[-1], column(negative, "time")[-1])

    # Phase and balance against window start
    print("start_ns  phase40  balance40  phase_end  balance_end")
    for start in np.arange(STEP, stop - LENGTH + 1e-12, STEP):
        short = iq_balance(positive, negative, f_rf, start, start + LENGTH)
        long = iq_balance(positive, negative, f_rf, start, stop)
        print(f"{start * 1e9:8.0f}  {short['iq_phase_deg']:7.3f}  {short['iq_gain_balance_db']:9.4f}"
              f"  {long['iq_phase_deg']:9.3f}  {long['iq_gain_balance_db']:11.4f}")

    # Tone's start in the IF pins: what is left once the steady tone is removed
    for name in ("ifi", "ifq"):
        grid, signal, _ = odd(positive, negative, name, 0.0, stop)
        tone, ripple = steady(grid, signal, f_rf, TAIL_START)
        rest = signal - tone - ripple
        amplitude = np.hypot(*np.linalg.lstsq(np.column_stack([np.cos(2 * np.pi * F_IF * grid),
                                                               np.sin(2 * np.pi * F_IF * grid)])[grid >= TAIL_START],
                                              signal[grid >= TAIL_START], rcond=None)[0])
        for first, last in ((20e-9, 120e-9), (60e-9, 200e-9), (100e-9, 250e-9)):
            tau, size = decay(grid, rest, first, last)
            print(f"{name} tail {first * 1e9:.0f} to {last * 1e9:.0f} ns: tau {tau * 1e9:.1f} ns, "
                  f"{1e3 * size:.3f} mV at {first * 1e9:.0f} ns ({100 * size / amplitude:.2f}% of the tone)")
        for at in (20e-9, 40e-9, 80e-9, 120e-9, 160e-9, 200e-9):
            index = np.searchsorted(grid, at)
            print(f"{name} rest at {at * 1e9:.0f} ns: {1e3 * rest[index]:+.4f} mV")

    # Candidate nodes: the tone's odd response and the operating point's settling
    for name in CANDIDATES:
        if name not in positive:
            continue
        grid, signal, common = odd(positive, negative, name, 0.0, stop)
        final = np.mean(common[grid >= stop - 20e-9])
        moves = [f"{1e3 * (np.mean(common[(grid >= at) & (grid < at + 10e-9)]) - final):+.3f}"
                 for at in (10e-9, 50e-9, 100e-9, 150e-9, 200e-9, 300e-9)]
        odds = [f"{1e3 * np.sqrt(np.mean(signal[(grid >= at) & (grid < at + 20e-9)] ** 2)):.4f}"
                for at in (10e-9, 50e-9, 100e-9, 200e-9, 350e-9)]
        try:
            time = column(positive, "time")
            raw = 0.5 * (column(positive, name) + np.interp(time, column(negative, "time"), column(negative, name)))
            mode = f"{1e9 * slowest_mode(time, raw, 20e-9, stop, 5 / (f_rf - F_IF)):.1f} ns"
        except WaveformError:
            mode = "none"
        print(f"{name}: settling from the end (10/50/100/150/200/300 ns) {' '.join(moves)} m, slowest mode {mode};"
              f" odd rms (10/50/100/200/350 ns) {' '.join(odds)} m")
        if name in GAIN_PATHS:
            explained(grid, positive, negative, common - final, f_rf, name, stop)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
