#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py    two-tone powers and IM3 spurs from a record
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

LOAD_OHMS = 50.0

# A Blackman-Harris main lobe reaches four bins either side, so a spur one
# spacing away from a tone reads clean only when the record holds at least
# four periods of the spacing. Shorter records are refused.
MIN_SPACING_PERIODS = 4.0

# 4-term Blackman-Harris, -92 dB side lobes
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)

# a tone must stand this far above the spectrum's median
TONE_MARGIN_DB = 40.0

# zero padding of the FFT that finds the tones
PADDING = 8


class SpectrumError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def read_record(path):
    """(time, volts) from a two-column text file as ngspice's wrdata writes it."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read the record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: garbled record, not plain text") from None
    if not lines:
        raise SpectrumError(f"{path}: empty record")

    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != 2:
            raise SpectrumError(f"{path}: garbled record, line {number} has {len(words)} columns, not 2")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise SpectrumError(f"{path}: garbled record, line {number} is not two numbers") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: the record holds non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpectrumError(f"{path}: garbled record, its time runs backwards")
    return data[:, 0], data[:, 1]


def resample(time, volts, start, stop, points):
    """Uniform samples of the record on [start, stop], by cubic Hermite interpolation.

    Cubic rather than straight segments keep the error of resampling ngspice's
    uneven steps far below the spurs. Slopes come from second-order differences.
    """
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, volts = time[keep], volts[keep]
    slope = np.gradient(volts, time, edge_order=2)

    grid = np.linspace(start, stop, points)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    u = (grid - time[index]) / step
    h00 = (1 + 2 * u) * (1 - u) ** 2
    h10 = u * (1 - u) ** 2
    h01 = u * u * (3 - 2 * u)
    h11 = u * u * (u - 1)
    return grid, (h00 * volts[index] + h10 * step * slope[index]
                  + h01 * volts[index + 1] + h11 * step * slope[index + 1])


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / (points - 1)
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def amplitude(samples, window, time, frequency):
    """Peak amplitude of the component at one frequency, from the windowed record."""
    phasor = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2 * abs(np.sum(samples * window * phasor)) / window.sum()


def find_tone(samples, window, time, spectrum, nominal, half_band):
    """Frequency and amplitude of the largest component within half_band of nominal.

    The padded FFT gives the bin, and a ternary search of the windowed
    transform between its neighbours gives the peak. A peak on the edge of the
    band belongs to something outside it, so it is reported as not found.
    """
    resolution = 1 / ((2 * len(spectrum) - 2) * (time[1] - time[0]))
    low_bin = int(math.ceil((nominal - half_band) / resolution))
    high_bin = int(math.floor((nominal + half_band) / resolution))
    if low_bin < 1 or high_bin >= len(spectrum) - 1 or high_bin - low_bin < 2:
        raise SpectrumError(f"no tone can be sought near {nominal:g} Hz at this sample rate")
    best = low_bin + int(np.argmax(spectrum[low_bin:high_bin + 1]))
    if best in (low_bin, high_bin):
        return best * resolution, spectrum[best], False

    low, high = (best - 1) * resolution, (best + 1) * resolution
    for _ in range(40):
        third = (high - low) / 3
        if amplitude(samples, window, time, low + third) < amplitude(samples, window, time, high - third):
            low += third
        else:
            high -= third
    frequency = (low + high) / 2
    return frequency, amplitude(samples, window, time, frequency), True


def dbm(peak_volts):
    return 10 * math.log10(peak_volts ** 2 / (2 * LOAD_OHMS) / 1e-3)


def two_tone(time, volts, f1, f2, start=None, stop=None):
    """Tone frequencies and powers and the IM3 spurs of a two-tone record.

    f1 and f2 are the nominal tones, given in either order. tone1 is the tone
    found near f1, and spur_2f2_f1 lies at 2 tone2 - tone1.
    """
    spacing = abs(f2 - f1)
    if spacing <= 0:
        raise SpectrumError("the two nominal tones must differ")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    slack = 2 * np.median(np.diff(time))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise SpectrumError(f"the window {start:g} to {stop:g} s runs outside the record, {time[0]:g} to {time[-1]:g} s")
    if (stop - start) * spacing < MIN_SPACING_PERIODS * (1 - 1e-9):
        raise SpectrumError(f"record too short: {stop - start:g} s holds {(stop - start) * spacing:.2f} periods of the "
                            f"{spacing:g} Hz spacing, and at least {MIN_SPACING_PERIODS:g} are needed")

    inside = (time >= start) & (time <= stop)
    raw_step = np.median(np.diff(time[inside])) if inside.sum() > 2 else stop - start
    top = 2 * max(f1, f2) - min(f1, f2)
    step = min(raw_step, 1 / (8 * top))
    points = int(math.ceil((stop - start) / step)) + 1
    grid, samples = resample(time, volts, max(start, time[0]), min(stop, time[-1]), points)
    samples = samples - samples.mean()
    window = blackman_harris(points)

    padded = np.abs(np.fft.rfft(samples * window, PADDING * points)) * 2 / window.sum()
    floor = np.median(padded) + 1e-30

    tones = {}
    for name, nominal in (("tone1", f1), ("tone2", f2)):
        frequency, level, inner = find_tone(samples, window, grid, padded, nominal, spacing / 4)
        if not inner or 20 * math.log10(level / floor) < TONE_MARGIN_DB:
            raise SpectrumError(f"no tone found within {spacing / 4:g} Hz of {nominal:g} Hz")
        tones[name] = (frequency, level)

    (tone1, level1), (tone2, level2) = tones["tone1"], tones["tone2"]
    weaker = min(level1, level2)
    spur_2f2_f1 = max(amplitude(samples, window, grid, 2 * tone2 - tone1), 1e-15)
    spur_2f1_f2 = max(amplitude(samples, window, grid, 2 * tone1 - tone2), 1e-15)
    return {
        "tone1_ghz": tone1 / 1e9,
        "tone2_ghz": tone2 / 1e9,
        "tone1_dbm": dbm(level1),
        "tone2_dbm": dbm(level2),
        "spur_2f2_f1_dbc": 20 * math.log10(spur_2f2_f1 / weaker),
        "spur_2f1_f2_dbc": 20 * math.log10(spur_2f1_f2 / weaker),
    }


def measure(path, f1, f2, start=None, stop=None):
    time, volts = read_record(path)
    if len(time) < 4:
        raise SpectrumError(f"{path}: the record holds only {len(time)} points")
    figures = two_tone(time, volts, f1, f2, start, stop)
    figures["im3_dbc"] = max(figures["spur_2f2_f1_dbc"], figures["spur_2f1_f2_dbc"])
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Two-tone powers into 50 ohm and IM3 spurs of a wrdata record.")
    parser.add_argument("record", help="two columns, time and volts")
    parser.add_argument("--f1", type=float, required=True, help="nominal first tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="nominal second tone, Hz")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    options = parser.parse_args(arguments)
    try:
        figures = measure(options.record, options.f1, options.f2, options.start, options.stop)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
