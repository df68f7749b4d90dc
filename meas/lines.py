#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lines.py    reference lines of each tank and of the control node
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spectrum import SpectrumError, amplitude, blackman_harris, find_tone, resample  # noqa: E402

# A line one offset from its carrier reads clean only with at least four
# periods of the offset in the record, as in spectrum.py.
MIN_OFFSET_PERIODS = 4.0

# A carrier must stand this far above the spectrum's median, and within this
# much of the record's strongest component, so that a side lobe of a carrier
# elsewhere is never taken for it.
CARRIER_MARGIN_DB = 40.0
CARRIER_BELOW_PEAK_DB = 20.0

PADDING = 8


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_columns(path, count=None):
    """(time, [signals]) from a wrdata file of count vectors, each written as a
    time and value pair. Without count, the first line sets it."""
    try:
        text = pathlib.Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read the record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: garbled record, not plain text") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise SpectrumError(f"{path}: empty record")
    width = 2 * count if count else len(rows[0]) - len(rows[0]) % 2
    if width < 2:
        raise SpectrumError(f"{path}: garbled record, line 1 has {len(rows[0])} columns")
    for number, words in enumerate(rows, 1):
        if len(words) != width:
            raise SpectrumError(f"{path}: garbled record, line {number} has {len(words)} columns, not {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SpectrumError(f"{path}: garbled record, a line is not all numbers") from None
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: the record holds non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpectrumError(f"{path}: garbled record, its time runs backwards")
    return time, [data[:, k] for k in range(1, width, 2)]


def window(time, volts, start, stop, top, least):
    """Uniform, windowed samples of [start, stop], fine enough for top."""
    slack = 2 * np.median(np.diff(time))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise SpectrumError(f"the window {start:g} to {stop:g} s runs outside the record, {time[0]:g} to {time[-1]:g} s")
    if (stop - start) * least < MIN_OFFSET_PERIODS * (1 - 1e-9):
        raise SpectrumError(f"record too short: {stop - start:g} s holds {(stop - start) * least:.2f} periods of "
                            f"{least:g} Hz, and at least {MIN_OFFSET_PERIODS:g} are needed")
    inside = (time >= start) & (time <= stop)
    raw_step = np.median(np.diff(time[inside])) if inside.sum() > 2 else stop - start
    step = min(raw_step, 1 / (8 * top))
    points = int(math.ceil((stop - start) / step)) + 1
    grid, samples = resample(time, volts, max(start, time[0]), min(stop, time[-1]), points)
    return grid, samples - samples.mean(), blackman_harris(points)


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

def sidebands(time, volts, nominal, offsets, start, stop):
    """Carrier frequency and the lines at carrier -+ each offset, in dBc.

    The carrier is sought within a quarter of the smallest offset of nominal.
    Returns (carrier, {offset: (lower_dbc, upper_dbc)}).
    """
    least = min(offsets)
    grid, samples, taper = window(time, volts, start, stop, nominal + 2 * max(offsets), least)
    padded = np.abs(np.fft.rfft(samples * taper, PADDING * len(samples))) * 2 / taper.sum()
    floor = np.median(padded) + 1e-30
    carrier, level, inner = find_tone(samples, taper, grid, padded, nominal, least / 4)
    if (not inner or 20 * math.log10(level / floor) < CARRIER_MARGIN_DB
            or 20 * math.log10(padded.max() / level) > CARRIER_BELOW_PEAK_DB):
        raise SpectrumError(f"no carrier found within {least / 4:g} Hz of {nominal:g} Hz")
    lines = {}
    for offset in offsets:
        lower = max(amplitude(samples, taper, grid, carrier - offset), 1e-15)
        upper = max(amplitude(samples, taper, grid, carrier + offset), 1e-15)
        lines[offset] = (20 * math.log10(lower / level), 20 * math.log10(upper / level))
    return carrier, lines


def ripple(time, volts, frequencies, start, stop):
    """Peak amplitude of each given frequency, in volts."""
    grid, samples, taper = window(time, volts, start, stop, max(frequencies), min(frequencies))
    return [amplitude(samples, taper, grid, frequency) for frequency in frequencies]


def figures(tanks, loop, f1, f2, reference, start, stop):
    time, (tank1, tank2) = read_columns(tanks, 2)
    offsets = (reference, 2 * reference)
    result = {}
    for name, signal, nominal in (("tank1", tank1, f1), ("tank2", tank2, f2)):
        carrier, lines = sidebands(time, signal, nominal, offsets, start, stop)
        result[f"{name}_ghz"] = carrier / 1e9
        for offset, label in zip(offsets, ("10", "20")):
            lower, upper = lines[offset]
            result[f"{name}_lower{label}_dbc"] = lower
            result[f"{name}_upper{label}_dbc"] = upper
    time, signals = read_columns(loop)
    control = signals[0]
    first, second = ripple(time, control, (reference, 2 * reference), start, stop)
    result["vctrl_ripple1_mv"] = 1e3 * first
    result["vctrl_ripple2_mv"] = 1e3 * second
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Reference lines of both tanks and the control ripple of the whole-circuit records.")
    parser.add_argument("tanks", help="wrdata file of the two tank differences")
    parser.add_argument("loop", help="wrdata file whose first vector is vctrl")
    parser.add_argument("--f1", type=float, required=True, help="nominal fixed tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="nominal in-loop tone, Hz")
    parser.add_argument("--reference", type=float, default=10e6, help="comparison frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    options = parser.parse_args(arguments)
    try:
        result = figures(options.tanks, options.loop, options.f1, options.f2, options.reference,
                         options.start, options.stop)
    except SpectrumError as error:
        print(f"lines.py: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
