# ---------------------------------------------------------------------------
# records.py    step response and spectral lines of model records
# ---------------------------------------------------------------------------
"""Figures of the loop model's records that meas/ does not give.

step:  spacing error in 200 ns windows sliding by 100 ns after a step of
       vtune1, and the time after the step from which every window stays
       within 20 kHz of 10 MHz.
lines: lines outside the tone pair at multiples of the spacing below the
       lower tone and above the upper one (the reference sidebands there
       fall on the odd products), and the skirt at fixed offsets from each
       tone, from a Blackman-Harris window of the rfout record.
"""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "meas"))

import spacing  # noqa: E402
import spectrum  # noqa: E402


def step(path, at, stop, width=200e-9, slide=100e-9, tolerance=20e3):
    time, first, second = spacing.read_record(path)
    edges1, edges2 = spacing.crossings(time, first), spacing.crossings(time, second)
    result = {}
    worst = 0.0
    starts = at - 2 * slide + slide * np.arange(int((stop - at + 2 * slide - width) / slide + 1e-9) + 1)
    for start in starts:
        error = spacing.spacing(edges1, edges2, start, start + width) - 10e6
        result[f"step_error_{round((start - at) * 1e9):+05d}ns_khz"] = error / 1e3
        if start >= at:
            worst = max(worst, abs(error))
    settled = spacing.lock_time(edges1, edges2, at, stop, 10e6, tolerance, width, slide)
    if settled is None:
        raise spacing.RecordError("the spacing is not back within 20 kHz by the end of the record")
    result["step_peak_error_khz"] = worst / 1e3
    result["step_settle_us"] = settled * 1e6
    return result


def lines(path, start, stop, f1=0.99e9, f2=1.00e9, offsets=(1e6, 2e6, 5e6), sidebands=2):
    time, volts = spectrum.read_record(path)
    figures = spectrum.two_tone(time, volts, f1, f2, start, stop)
    tones = {"tone1": figures["tone1_ghz"] * 1e9, "tone2": figures["tone2_ghz"] * 1e9}
    step_s = min(np.median(np.diff(time)), 1 / (8 * (2 * f2 - f1)))
    points = int(math.ceil((stop - start) / step_s)) + 1
    grid, samples = spectrum.resample(time, volts, start, stop, points)
    samples = samples - samples.mean()
    window = spectrum.blackman_harris(points)
    levels = {name: spectrum.amplitude(samples, window, grid, f) for name, f in tones.items()}
    weaker = min(levels.values())
    result = {}
    for k in range(2, sidebands + 2):
        for name, frequency in (("below", tones["tone1"] - k * 10e6), ("above", tones["tone2"] + k * 10e6)):
            level = spectrum.amplitude(samples, window, grid, frequency)
            result[f"line_{name}_{10 * k}mhz_dbc"] = 20 * math.log10(max(level, 1e-15) / weaker)
    for name, frequency in tones.items():
        for offset in offsets:
            for sign, side in ((-1, "minus"), (1, "plus")):
                if abs(sign * offset) >= 10e6:
                    continue
                level = spectrum.amplitude(samples, window, grid, frequency + sign * offset)
                result[f"{name}_skirt_{side}{offset / 1e6:g}mhz_dbc"] = 20 * math.log10(max(level, 1e-15) / levels[name])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="step response and spectral lines of model records")
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("step")
    one.add_argument("record")
    one.add_argument("--step", type=float, required=True, help="time of the vtune1 step, s")
    one.add_argument("--stop", type=float, required=True, help="end of the record, s")
    two = sub.add_parser("lines")
    two.add_argument("record")
    two.add_argument("--start", type=float, required=True)
    two.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "step":
            result = step(arguments.record, arguments.step, arguments.stop)
        else:
            result = lines(arguments.record, arguments.start, arguments.stop)
    except (spacing.RecordError, spectrum.SpectrumError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
