# ---------------------------------------------------------------------------
# fit.py    loop model parameters from block run records
# ---------------------------------------------------------------------------
"""Parameters of the loop model from the wrdata records of bench/model.tcl.

tanks:    VCO2's tuning table and lags, VCO1's frequency, the pin current,
          the beat amplitude and the limiter's thresholds, from the run of
          both tanks through a swing of vctrl.
combiner: polynomial coefficients of rfout in each tank voltage, from the
          same run's record at the lock point.
Each prints 'name value' lines for the parameter file.
"""

import argparse
import sys

import numpy as np


class FitError(ValueError):
    pass


def read(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None
    if data.shape[1] != 2 * columns or len(data) < 100:
        raise FitError(f"{path}: expected {columns} wrdata pairs, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite values")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [data[keep, 2 * k + 1] for k in range(columns)]


def rising(time, voltage, level=0.0):
    below = voltage[:-1] < level
    index = np.nonzero(below & (voltage[1:] >= level))[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling(time, voltage, level):
    return rising(time, -voltage, -level)


def lowpass(time, signal, lag):
    """First-order lag of a uniformly sampled signal, from its first value."""
    if lag <= 0:
        return signal.copy()
    decay = np.exp(-(time[1] - time[0]) / lag)
    out = np.empty_like(signal)
    state = signal[0]
    # a plain loop over some 120,000 samples, a tenth of a second each call
    for k, value in enumerate(signal):
        state = value + decay * (state - value)
        out[k] = state
    return out


# ---------------------------------------------------------------------------
# Tanks through a swing of vctrl
# ---------------------------------------------------------------------------
# VCO2's frequency follows its varactor node vvar through lags. A fast one
# comes from the bank gates behind their coupling capacitors. Slow ones come
# from the bank bias taps, which the gates' charge pulls along during a swing
# and which then settle through the bias ladder, so that the frequency drifts
# for a microsecond after acquisition at a fixed vctrl. The control that the
# tuning table sees is
#     v_eff = LP_fast(v - k1 (v - LP_1(v)) - k2 (v - LP_2(v)))
# with LP a first-order lag. The settling taps also move charge through the
# varactors, which adds c_relax (k1 (v - LP_1) / t1 + k2 (v - LP_2) / t2) to
# the pin's own DC current.

# No lag longer than the hold (810 ns in bench model's tank run): over the
# hold such a lag is a straight drift, which the pin current's fit then
# cannot tell from a DC current (1.6 us gave 35 nA and 13 pF of relaxing
# charge at fast_cold, and a hand-over bump of -63 kHz against -40 kHz on
# transistors).
SLOW_LAGS = (50e-9, 100e-9, 200e-9, 400e-9, 800e-9)

# The drift is fitted from 100 ns into the hold. vvar still settles there
# after the swing (4.2 mV from its mean over the first 100 ns at fast_cold,
# 0.13 mV over the next), and the slope's correction of that step decided
# between one lag and two by a hair: runs of one circuit at fast_cold took
# one lag of 800 ns, or lags of 50 and 400 ns, and the model's lock time
# moved from 1.9 to 2.1 us between them (doc/failures.rst 8.10).
DRIFT_SETTLE = 100e-9
FAST_LAGS = np.arange(0.0, 20.5e-9, 0.5e-9)


def cycle_means(grid, signal, edges):
    """Mean of a uniformly sampled signal over each interval between edges."""
    total = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(grid))))
    at = np.interp(edges, grid, total)
    return np.diff(at) / np.diff(edges)


def windows(mid, values, start, stop, width):
    centres, means = [], []
    for left in np.arange(start, stop - width / 2, width):
        inside = (mid >= left) & (mid < left + width)
        if inside.sum() >= 10:
            centres.append(mid[inside].mean())
            means.append(values[inside].mean())
    return np.array(centres), np.array(means)


def table_of(v, f, grid_step):
    points = np.arange(v.max(), v.min() - 1e-9, -grid_step)
    table = []
    for centre in points:
        near = np.abs(v - centre) <= grid_step
        if near.sum() < 8:
            continue
        slope, offset = np.polyfit(v[near] - centre, f[near], 1)
        table.append((centre, offset))
    if len(table) < 5:
        raise FitError("tuning curve has fewer than five points")
    return table


def table_value(table, v):
    volts = np.array([p[0] for p in table])[::-1]
    hertz = np.array([p[1] for p in table])[::-1]
    return float(np.interp(v, volts, hertz)), float(np.interp(v, volts[1:], np.diff(hertz) / np.diff(volts)))


def tanks(path, vdd, ramp, hold, grid_step, guard, cvar=0.0):
    time, (d1, d2, vvar, vif, fb, branch) = read(path, 6)
    grid = np.arange(time[0], time[-1], 10e-12)
    vgrid = np.interp(grid, time, vvar)
    edges1, edges2 = rising(time, d1), rising(time, d2)
    edges1, edges2 = edges1[edges1 > ramp[0] - 40e-9], edges2[edges2 > ramp[0] - 40e-9]
    if len(edges1) < 200 or len(edges2) < 200:
        raise FitError("too few tank cycles")
    mid = 0.5 * (edges2[1:] + edges2[:-1])
    f2 = 1.0 / np.diff(edges2)
    f1 = np.interp(mid, 0.5 * (edges1[1:] + edges1[:-1]), 1.0 / np.diff(edges1))
    v = cycle_means(grid, vgrid, edges2)
    lagged = {tau: cycle_means(grid, lowpass(grid, vgrid, tau), edges2) for tau in SLOW_LAGS}
    in_ramp = (mid >= ramp[0]) & (mid < ramp[1])
    in_hold = (mid >= hold[0]) & (mid < hold[1])
    in_drift = (mid >= hold[0] + DRIFT_SETTLE) & (mid < hold[1])
    clean = np.abs(f2 - f1) > guard
    v_hold = float(v[in_hold].mean())

    # Slow lags from the drift over the hold, against the curve's slope
    # there. One lag is kept unless a second of the same sign lowers the
    # spread by a tenth, since the hold is short against the longer lags.
    slope = 250e6
    for _ in range(3):
        target = f2[in_drift] - slope * (v[in_drift] - v_hold)
        candidates = []
        for index, tau1 in enumerate(SLOW_LAGS):
            for tau2 in (None,) + SLOW_LAGS[index + 1:]:
                columns = [np.ones(in_drift.sum()), -slope * (v - lagged[tau1])[in_drift]]
                if tau2 is not None:
                    columns.append(-slope * (v - lagged[tau2])[in_drift])
                matrix = np.stack(columns, axis=1)
                solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
                if np.any(solution[1:] < 0):
                    continue
                spread = float(np.std(target - matrix @ solution))
                gains = list(solution[1:]) + [0.0]
                candidates.append((spread, tau2 is not None, tau1, tau2 or tau1, gains[0], gains[1]))
        if not candidates:
            raise FitError("no lag of positive gain fits VCO2's drift over the hold")
        single = min(c for c in candidates if not c[1])
        double = min((c for c in candidates if c[1]), default=single)
        drift_spread, _, tau1, tau2, k1, k2 = double if double[0] < 0.9 * single[0] else single
        slow = v - k1 * (v - lagged[tau1]) - k2 * (v - lagged[tau2])

        # fast lag from the down and up ramps, then the table
        slow_grid = np.interp(grid, mid, slow)

        def scatter(lag):
            lagged_fast = cycle_means(grid, lowpass(grid, slow_grid, lag), edges2)
            use = in_ramp & clean
            fit = np.polyval(np.polyfit(lagged_fast[use], f2[use], 5), lagged_fast[use])
            return float(np.std(f2[use] - fit)), lagged_fast
        spreads = [scatter(lag)[0] for lag in FAST_LAGS]
        fast = float(FAST_LAGS[int(np.argmin(spreads))])
        v_eff = scatter(fast)[1]
        use = in_ramp & clean
        table = table_of(v_eff[use], f2[use], grid_step)
        slope = table_value(table, v_hold)[1]

    result = {"vco2_points": len(table)}
    for k, (volts, hertz) in enumerate(table):
        result[f"vco2_v{k:02d}"] = volts
        result[f"vco2_f{k:02d}"] = hertz
    result.update({
        "vco2_lag": fast, "vco2_slow_k1": k1, "vco2_slow_t1": tau1, "vco2_slow_k2": k2, "vco2_slow_t2": tau2,
        "vco2_fit_khz": min(spreads) / 1e3, "vco2_drift_fit_khz": drift_spread / 1e3, "vco2_hold_v": v_hold,
        "vco2_kvco_hold": slope,
    })

    # VCO1: start-up tail over the hold
    centres, means = windows(mid, f1, hold[0], hold[1], 50e-9)
    best = None
    for tau in (100e-9, 200e-9, 400e-9, 800e-9):
        columns = np.stack([np.ones_like(centres), np.exp(-centres / tau)], axis=1)
        solution, *_ = np.linalg.lstsq(columns, means, rcond=None)
        spread = float(np.std(means - columns @ solution))
        if best is None or spread < best[0]:
            best = (spread, tau, solution[0], solution[1])
    result.update({"vco1_f": best[2], "vco1_drift": best[3], "vco1_drift_time": best[1]})

    # pin current: DC part and the taps' settling, over whole cycles of the
    # hold, less the charge that settles vvar's own capacitance through xriso
    current = -cycle_means(grid, np.interp(grid, time, branch), edges2)
    current -= cvar * cycle_means(grid, np.gradient(vgrid, grid), edges2)
    relax = k1 * (v - lagged[tau1]) / tau1 + k2 * (v - lagged[tau2]) / tau2
    centres, i_means = windows(mid, current, hold[0] + 50e-9, hold[1], 50e-9)
    _, r_means = windows(mid, relax, hold[0] + 50e-9, hold[1], 50e-9)
    columns = np.stack([np.ones_like(r_means), r_means], axis=1)
    solution, *_ = np.linalg.lstsq(columns, i_means, rcond=None)
    result["pin_current"] = float(solution[0])
    result["pin_relax_c"] = float(solution[1])
    result["pin_current_end"] = float(i_means[-1])

    # beat at the limiter over the hold, about 10 MHz
    fall = falling(time, fb, 0.5 * vdd)
    rise = rising(time, fb, 0.5 * vdd)
    fall = fall[(fall > hold[0]) & (fall < hold[1])]
    rise = rise[(rise > hold[0]) & (rise < hold[1])]
    if len(fall) < 3 or len(rise) < 3:
        raise FitError("fewer than three fb edges in the hold")
    window = (time > hold[0]) & (time < hold[1])
    result["beat_amplitude"] = 0.5 * float(vif[window].max() - vif[window].min())
    result["limiter_fall_v"] = float(np.median(np.interp(fall, time, vif)))
    result["limiter_rise_v"] = float(np.median(np.interp(rise, time, vif)))
    return result


# ---------------------------------------------------------------------------
# Combiner
# ---------------------------------------------------------------------------
# rfout against powers of each tank's difference voltage and the two
# third-order cross products. Each tank's term is taken at the lag that best
# aligns it with rfout, since the coupling capacitors and the follower shift
# the phase at 1 GHz. The lagged terms are read from the whole record, so
# that the start of the window sees the tank's voltage before it.

def delayed(grid, time, signal, lag):
    return np.interp(grid - lag, time, signal)


def combiner(path, start, stop, order):
    time, (d1, d2, out) = read(path, 3)
    grid = np.arange(start, stop, 5e-12)
    out = np.interp(grid, time, out)
    out = out - out.mean()
    lags = np.arange(0, 400e-12, 5e-12)
    best = []
    for signal in (d1, d2):
        score = [abs(np.dot(delayed(grid, time, signal, lag), out)) for lag in lags]
        best.append(lags[int(np.argmax(score))])
    x1, x2 = delayed(grid, time, d1, best[0]), delayed(grid, time, d2, best[1])
    columns, names = [np.ones_like(grid)], ["comb_c0"]
    for power in range(1, order + 1):
        columns += [x1 ** power, x2 ** power]
        names += [f"comb_a{power}", f"comb_b{power}"]
    columns += [x1 * x1 * x2, x1 * x2 * x2]
    names += ["comb_a2b1", "comb_a1b2"]
    matrix = np.stack(columns, axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, out, rcond=None)
    residual = out - matrix @ coefficients
    result = dict(zip(names, (float(c) for c in coefficients)))
    result["comb_lag1"] = float(best[0])
    result["comb_lag2"] = float(best[1])
    result["comb_fit_residual_pct"] = float(100 * residual.std() / out.std())
    tank1, tank2 = np.interp(grid, time, d1), np.interp(grid, time, d2)
    result["tank1_amplitude"] = float(0.5 * (tank1.max() - tank1.min()))
    result["tank2_amplitude"] = float(0.5 * (tank2.max() - tank2.min()))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model parameters from block run records")
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("tanks")
    one.add_argument("record")
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--ramp", type=float, nargs=2, default=(110e-9, 360e-9), help="ramps of vctrl, s")
    one.add_argument("--hold", type=float, nargs=2, default=(400e-9, 950e-9), help="hold of vctrl, s")
    one.add_argument("--step", type=float, default=0.025, help="spacing of the tuning table, V")
    one.add_argument("--guard", type=float, default=4e6, help="least distance from VCO1, Hz")
    one.add_argument("--cvar", type=float, default=0.0, help="capacitance at VCO2's varactor node, F")
    two = sub.add_parser("combiner")
    two.add_argument("record")
    two.add_argument("--start", type=float, required=True)
    two.add_argument("--stop", type=float, required=True)
    two.add_argument("--order", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "tanks":
            result = tanks(arguments.record, arguments.vdd, arguments.ramp, arguments.hold, arguments.step,
                           arguments.guard, arguments.cvar)
        else:
            result = combiner(arguments.record, arguments.start, arguments.stop, arguments.order)
    except FitError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"fit: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
