# ============================================================================
# mute_tb.py : mute leak and release settling from mute_tb
# ============================================================================
"""Figures of the mute bench from its two runs (tone sign +1 and -1).

usage: python3 benches/dev/mute_tb.py POSITIVE_FOLDER NEGATIVE_FOLDER
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from blixer.waveform import column, read_table, reversed_phasors  # noqa: E402

F_RF = 2.44e9
F_IF = 2e6
F_LO = F_RF - F_IF
PERIOD = 62.5e-9            # calibration clock
MUTED_FROM = 150e-9         # bias and IF settled after enable at 10 ns
AVERAGE = 4e-9              # as the main measurement: LO ripple averaged out
FINAL = 20e-9               # final value: the last 20 ns of the run
CURRENTS = ("ib_cs", "ib_cg", "ib_dac_i", "ib_dac_q", "ib_load_i", "ib_load_q")


def release_time(table):
    time, mute = column(table, "time"), column(table, "mute")
    high = np.flatnonzero(mute > 0.6)
    return float(time[high[-1]])


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.mean(values[inside]))


def main(positive, negative):
    pos, neg = read_table(Path(positive) / "mute_tb.txt"), read_table(Path(negative) / "mute_tb.txt")
    time = column(pos, "time")
    release, stop = release_time(pos), min(time[-1], column(neg, "time")[-1])

    # Tone at the comparator inputs, muted and unmuted
    for name in ("cmpi", "cmpq", "ifi", "ifq"):
        pair = [(column(table, "time"), column(table, name)) for table in (pos, neg)]
        muted = abs(reversed_phasors(*pair, [F_IF, F_RF, F_RF + F_LO], MUTED_FROM, release - 2e-9)[0])
        open_ = abs(reversed_phasors(*pair, [F_IF, F_RF, F_RF + F_LO], release + 100e-9, stop)[0])
        print(f"{name}: 2 MHz amplitude muted {1e3 * muted:.3f} mV, unmuted {1e3 * open_:.3f} mV, "
              f"mute attenuation {20 * np.log10(open_ / muted):.1f} dB")

    # Release disturbance, from the mean of the two runs (no tone)
    even = {name: 0.5 * (np.interp(time, column(neg, "time"), column(neg, name)) + column(pos, name))
            for name in (*CURRENTS, "ifi", "ifq", "cmpi", "cmpq")}
    print(f"release at {1e9 * release:.2f} ns, final values over the last {1e9 * FINAL:.0f} ns before {1e9 * stop:.0f} ns")
    for name in CURRENTS:
        final = mean(time, even[name], stop - FINAL, stop)
        before = mean(time, even[name], release - AVERAGE, release)
        errors = [100 * (mean(time, even[name], release + k * PERIOD - AVERAGE, release + k * PERIOD) - final) / final
                  for k in range(1, 4)]
        print(f"{name}: final {1e6 * final:.1f} uA, muted {100 * (before - final) / final:+.2f} %, "
              f"after 1..3 periods " + " ".join(f"{error:+.2f} %" for error in errors))
    for name in ("ifi", "ifq", "cmpi", "cmpq"):
        final = mean(time, even[name], stop - FINAL, stop)
        before = mean(time, even[name], release - AVERAGE, release)
        steps = [mean(time, even[name], release + k * PERIOD - AVERAGE, release + k * PERIOD) - final for k in range(1, 4)]
        print(f"{name}: final {1e3 * final:.2f} mV, muted {1e3 * (before - final):+.2f} mV, "
              f"after 1..3 periods " + " ".join(f"{1e3 * step:+.2f} mV" for step in steps))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
