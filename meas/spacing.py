# ---------------------------------------------------------------------------
# spacing.py    tone spacing and lock time from two tank voltages
# ---------------------------------------------------------------------------
"""Spacing f2 - f1 from interpolated zero crossings of the two tanks.

The phase of each tank is counted in cycles between its rising crossings and
interpolated linearly, so the mean spacing over any window is the difference
of the phase advances divided by the window's length.
"""

import argparse
import io
import pathlib
import sys

import numpy as np


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def read_record(path):
    """Columns time, v1, v2 from a file written by ngspice's wrdata."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise RecordError(f"{path}: empty record")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: cannot read a numeric record ({error})") from None
    if data.shape[1] not in (3, 4):
        raise RecordError(f"{path}: expected columns time v1 v2, found {data.shape[1]}")
    time, first, second = data[:, 0], data[:, 1], data[:, -1]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, first, second


def crossings(time, voltage):
    """Times of the rising zero crossings, interpolated."""
    below = voltage[:-1] < 0
    index = np.nonzero(below & (voltage[1:] >= 0))[0]
    fraction = -voltage[index] / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase(edges, at):
    """Cycles counted at the times given, interpolated between crossings and
    carried on for at most one period past the first or the last."""
    if len(edges) < 2:
        raise RecordError("a tank has fewer than two crossings")
    first, last = edges[1] - edges[0], edges[-1] - edges[-2]
    if at.min() < edges[0] - first or at.max() > edges[-1] + last:
        raise RecordError("window reaches outside the crossings of a tank")
    cycles = np.interp(at, edges, np.arange(len(edges), dtype=float))
    cycles = np.where(at < edges[0], (at - edges[0]) / first, cycles)
    return np.where(at > edges[-1], len(edges) - 1 + (at - edges[-1]) / last, cycles)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def frequency(edges, start, stop):
    """Mean frequency of one tank over [start, stop]."""
    cycles = np.diff(phase(edges, np.array([start, stop])))
    return float(cycles[0] / (stop - start))


def spacing(edges1, edges2, start, stop):
    """Mean f2 - f1 over [start, stop]."""
    return frequency(edges2, start, stop) - frequency(edges1, start, stop)


def lock_time(edges1, edges2, release, end, target=10e6, tolerance=20e3, width=200e-9, slide=100e-9):
    """Earliest window start after release from which every window to the end
    holds f2 - f1 within target +- tolerance, less the release time. None if the
    last window misses."""
    starts = release + slide * np.arange(int(np.floor((end - release - width) / slide + 1e-9)) + 1)
    good = [abs(spacing(edges1, edges2, a, a + width) - target) <= tolerance for a in starts]
    first = None
    for start, ok in zip(starts[::-1], good[::-1]):
        if not ok:
            break
        first = start
    return None if first is None else float(first - release)


def figures(time, first, second, release, record_start, record_stop, target=10e6, tolerance=20e3):
    edges1, edges2 = crossings(time, first), crossings(time, second)
    if record_stop > time[-1] or record_start < time[0] or record_start >= record_stop:
        raise RecordError(f"record {record_start:g} to {record_stop:g} s lies outside the run")
    # each tank's mean frequency over the record, where the spectrum's tones
    # are sought
    first_hz = frequency(edges1, record_start, record_stop)
    second_hz = frequency(edges2, record_start, record_stop)
    mean = second_hz - first_hz
    result = {
        "tank1_mhz": first_hz / 1e6,
        "tank2_mhz": second_hz / 1e6,
        "spacing_mhz": mean / 1e6,
        "spacing_error_khz": abs(mean - target) / 1e3,
        "upper_side": int(mean > 0),
    }
    result["locked"] = int(result["upper_side"] == 1 and result["spacing_error_khz"] <= tolerance / 1e3)
    settled = lock_time(edges1, edges2, release, record_stop, target, tolerance)
    if settled is not None:
        result["lock_time_us"] = settled * 1e6
    return result


def read_valid(path):
    """Columns time, v(valid) from a file written by ngspice's wrdata."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: cannot read a numeric record ({error})") from None
    if data.size == 0 or data.shape[1] != 2:
        raise RecordError(f"{path}: expected columns time v(valid)")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: non-finite values or time that does not increase")
    return data[:, 0], data[:, 1]


def valid_figures(time, level, vdd, release, record_start, record_stop):
    """valid held above vdd / 2 over the whole record, and the time after
    release from which it stays high to the end of the run."""
    if record_start < time[0] or record_stop > time[-1]:
        raise RecordError(f"valid record does not cover {record_start:g} to {record_stop:g} s")
    high = level >= 0.5 * vdd
    inside = (time >= record_start) & (time <= record_stop)
    result = {"valid": int(np.all(high[inside]))}
    low = np.nonzero(~high)[0]
    if not high[-1]:
        return result
    rise = time[low[-1] + 1] if len(low) else time[0]
    result["valid_time_us"] = max(0.0, float(rise - release)) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="tone spacing and lock time from two tank voltages")
    parser.add_argument("record", help="wrdata file: time, v(tank1), v(tank2)")
    parser.add_argument("--release", type=float, required=True, help="preset release time, s")
    parser.add_argument("--start", type=float, required=True, help="record start, s")
    parser.add_argument("--stop", type=float, required=True, help="record stop, s")
    parser.add_argument("--valid", help="wrdata file: time, v(valid); locked then requires valid high over the record")
    parser.add_argument("--vdd", type=float, help="supply of the valid record, V")
    arguments = parser.parse_args(argv)
    if arguments.valid and arguments.vdd is None:
        parser.error("--valid needs --vdd")
    try:
        result = figures(*read_record(arguments.record), arguments.release, arguments.start, arguments.stop)
        if arguments.valid:
            held = valid_figures(*read_valid(arguments.valid), arguments.vdd, arguments.release, arguments.start, arguments.stop)
            result["locked"] = int(result["locked"] == 1 and held["valid"] == 1)
            result.update(held)
    except RecordError as error:
        print(f"spacing: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
