#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tankmode.py    tank difference and second-harmonic common mode
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

# whole periods the window must hold
MIN_PERIODS = 20

# samples a period on the uniform grid
GRID_PER_PERIOD = 64


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def read_record(path):
    """(time, p, n) from a three-column wrdata record (wr_singlescale set)."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: garbled record, not plain text") from None
    if not lines:
        raise RecordError(f"{path}: empty record")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != 3:
            raise RecordError(f"{path}: garbled record, line {number} has {len(words)} columns, not 3")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}: garbled record, line {number} is not three numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: the record holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: garbled record, its time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def rising_crossings(time, volts):
    below = volts[:-1] < 0
    index = np.nonzero(below & (volts[1:] >= 0))[0]
    fraction = -volts[index] / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phasor(time, volts, frequency):
    """Complex amplitude c of volts = |c| sin(2 pi f t + arg c), Hann-windowed."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (time - time[0]) / (time[-1] - time[0]))
    product = np.sum(volts * window * np.exp(-2j * np.pi * frequency * time))
    return 2j * product / window.sum()


def tank_mode(time, p, n, start=None, stop=None):
    """Tone, differential peak at the tone, and the common mode's peak and
    phase at twice the tone.

    The phase is that of the common mode at 2f less twice that of the
    difference at f, both taken as sines, so a difference of sin(wt) carries
    a common mode of sin(2wt + phase).
    """
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise RecordError(f"the window {start:g} to {stop:g} s holds no record")
    time, p, n = time[inside], p[inside], n[inside]
    difference = p - n
    edges = rising_crossings(time, difference - difference.mean())
    if len(edges) < MIN_PERIODS + 1:
        raise RecordError(f"the window holds {max(len(edges) - 1, 0)} periods of the tone, "
                          f"and at least {MIN_PERIODS} are needed")
    periods = len(edges) - 1
    tone = periods / (edges[-1] - edges[0])

    grid = np.linspace(edges[0], edges[-1], periods * GRID_PER_PERIOD, endpoint=False)
    difference = np.interp(grid, time, difference)
    common = np.interp(grid, time, 0.5 * (p + n))
    first = phasor(grid, difference - difference.mean(), tone)
    second = phasor(grid, common - common.mean(), 2 * tone)
    phase = math.degrees(np.angle(second) - 2 * np.angle(first))
    phase = (phase + 180.0) % 360.0 - 180.0
    return {
        "tone_ghz": tone / 1e9,
        "diff_vpk": abs(first),
        "cm2_mv": 1e3 * abs(second),
        "cm2_deg": phase,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Tank difference at its tone and common mode at twice the tone.")
    parser.add_argument("record", help="three columns: time, tank p, tank n")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    options = parser.parse_args(arguments)
    try:
        figures = tank_mode(*read_record(options.record), options.start, options.stop)
    except RecordError as error:
        print(f"tankmode.py: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{options.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
