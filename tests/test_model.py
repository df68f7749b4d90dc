# ---------------------------------------------------------------------------
# test_model.py    fits and record readers of the loop model on synthetic runs
# ---------------------------------------------------------------------------
# Each case writes a record as ngspice's wrdata does, from the figures of
# tests/cases/model_fit.json, and asks model/fit.py or model/records.py for
# them back.

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import records  # noqa: E402

SET = json.loads((ROOT / "tests/cases/model_fit.json").read_text())


def wrdata(path, time, *columns):
    """One (time, value) pair a column, as wrdata writes several vectors."""
    pairs = []
    for column in columns:
        pairs += [time, column]
    np.savetxt(path, np.stack(pairs, axis=1), fmt="%.12e")


def first_order(time, signal, lag):
    """Exact first-order lag of a piecewise-linear signal on a uniform grid."""
    if lag <= 0:
        return signal.copy()
    step = time[1] - time[0]
    decay = math.exp(-step / lag)
    slope_term = lag * (1 - decay) / step
    out = np.empty_like(signal)
    out[0] = signal[0]
    for k in range(1, len(signal)):
        # state follows the straight segment from signal[k-1] to signal[k]
        out[k] = (signal[k] + decay * (out[k - 1] - signal[k - 1])
                  - (signal[k] - signal[k - 1]) * slope_term)
    return out


# ---------------------------------------------------------------------------
# Helpers of fit.py
# ---------------------------------------------------------------------------

def test_read_rejects_bad_records(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read(tmp_path / "absent.txt", 2)
    time = np.linspace(0, 1e-6, 200)
    wrdata(tmp_path / "three.txt", time, time, time, time)
    with pytest.raises(fit.FitError, match="expected 2 wrdata pairs"):
        fit.read(tmp_path / "three.txt", 2)
    wrdata(tmp_path / "short.txt", time[:50], time[:50], time[:50])
    with pytest.raises(fit.FitError, match="expected 2"):
        fit.read(tmp_path / "short.txt", 2)
    values = time.copy()
    values[7] = np.nan
    wrdata(tmp_path / "nan.txt", time, values, time)
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.read(tmp_path / "nan.txt", 2)


def test_read_drops_repeated_times(tmp_path):
    time = np.concatenate((np.linspace(0, 1e-6, 150), [1e-6], np.linspace(1.01e-6, 2e-6, 50)))
    wrdata(tmp_path / "repeat.txt", time, 2 * time)
    kept, (value,) = fit.read(tmp_path / "repeat.txt", 1)
    assert len(kept) == len(time) - 1
    assert np.all(np.diff(kept) > 0)
    assert value == pytest.approx(2 * kept)


def test_rising_and_falling_edges():
    time = np.arange(0, 10e-9, 10e-12)
    wave = np.sin(2 * np.pi * 1e9 * time + 0.2)
    rise = fit.rising(time, wave)
    expected = (np.arange(1, 11) - 0.2 / (2 * np.pi)) * 1e-9
    assert rise == pytest.approx(expected, abs=0.2e-12)
    fall = fit.falling(time, wave, 0.5)
    assert np.interp(fall, time, wave) == pytest.approx(0.5, abs=1e-3)
    assert np.all(np.interp(fall + 20e-12, time, wave) < 0.5)


def test_lowpass_step_response():
    time = np.arange(0, 1e-6, 1e-9)
    step = np.where(time >= 100e-9, 1.0, 0.0)
    out = fit.lowpass(time, step, 200e-9)
    after = time >= 100e-9
    # each sample takes the input at its own time, one step ahead of a
    # continuous lag
    assert out[after] == pytest.approx(1 - np.exp(-(time[after] - 100e-9 + 1e-9) / 200e-9), abs=1e-12)
    assert out[~after] == pytest.approx(0.0)
    assert fit.lowpass(time, step, 0) == pytest.approx(step)


def test_cycle_means_of_a_ramp():
    grid = np.arange(0, 100e-9, 10e-12)
    edges = np.array([10e-9, 30e-9, 60e-9])
    means = fit.cycle_means(grid, 1e6 * grid, edges)
    assert means == pytest.approx([0.02, 0.045], rel=1e-6)


def test_tuning_table_of_a_parabola():
    volts = np.linspace(0.3, 0.9, 601)
    hertz = 1e9 + 250e6 * (volts - 0.6) + 100e6 * (volts - 0.6) ** 2
    table = fit.table_of(volts, hertz, 0.025)
    assert table[0][0] > table[-1][0]
    for centre, value in table:
        assert value == pytest.approx(1e9 + 250e6 * (centre - 0.6) + 100e6 * (centre - 0.6) ** 2, abs=0.1e6)
    value, slope = fit.table_value(table, 0.6)
    assert value == pytest.approx(1e9, abs=0.1e6)
    assert slope == pytest.approx(250e6, rel=0.02)
    with pytest.raises(fit.FitError, match="fewer than five"):
        fit.table_of(volts[:60], hertz[:60], 0.025)


# ---------------------------------------------------------------------------
# Both tanks through a swing of vctrl
# ---------------------------------------------------------------------------

def tank_record(path, case):
    time = np.arange(0, case["stop"] + case["step"] / 2, case["step"])
    v_lock, v_low, vdd = case["v_lock"], case["v_low"], case["vdd"]
    vctrl = np.interp(time, [0, 60e-9, 200e-9, 240e-9, case["stop"]], [vdd, vdd, v_low, v_lock, v_lock])
    vvar = first_order(time, vctrl, case["vvar_lag"])
    slow = vvar - case["slow_k1"] * (vvar - first_order(time, vvar, case["slow_t1"]))
    v_eff = first_order(time, slow, case["fast_lag"])
    f2 = case["f2_at_lock"] + case["kvco"] * (v_eff - v_lock) + case["kvco_curvature"] * (v_eff - v_lock) ** 2
    f1 = case["f1"] + case["f1_drift"] * np.exp(-time / case["f1_drift_time"])
    phase1 = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f1[1:] + f1[:-1]) * case["step"])))
    phase2 = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f2[1:] + f2[:-1]) * case["step"])))
    d1 = case["tank_amplitude"] * np.sin(phase1 + 0.4)
    d2 = case["tank_amplitude"] * np.sin(phase2 + 1.3)
    vif = case["beat_amplitude"] * np.sin(2 * np.pi * 10e6 * time)
    fb = np.empty_like(time)
    state = 0.0
    for k, level in enumerate(vif):
        if level > case["limiter_rise_v"]:
            state = vdd
        elif level < case["limiter_fall_v"]:
            state = 0.0
        fb[k] = state
    branch = -(case["pin_current"] + case["cvar"] * np.gradient(vvar, time))
    wrdata(path, time, d1, d2, vvar, vif, fb, branch)
    return time, vvar, f2


@pytest.fixture(scope="module")
def tanks_fit(tmp_path_factory):
    case = SET["tanks"]
    path = tmp_path_factory.mktemp("tanks") / "model_tanks.txt"
    tank_record(path, case)
    return case, fit.tanks(path, case["vdd"], case["ramp"], case["hold"], 0.025, 4e6, case["cvar"])


# The curve's curvature makes the drift over the hold the sum of a lag and of
# its square, which the fit reads as a second lag of half the time constant
# with a gain of some 0.003. That small gain acts on the large swing of the
# ramps and moves the table by up to 0.43 MHz (0.3% of its span, 1.7 mV of
# control) in this case. The table is held to 0.5 MHz.

def test_tanks_tuning_table(tanks_fit):
    case, result = tanks_fit
    assert result["vco2_points"] >= 5
    for k in range(result["vco2_points"]):
        volts = result[f"vco2_v{k:02d}"] - case["v_lock"]
        expected = case["f2_at_lock"] + case["kvco"] * volts + case["kvco_curvature"] * volts ** 2
        assert result[f"vco2_f{k:02d}"] == pytest.approx(expected, abs=0.5e6)
    assert result["vco2_hold_v"] == pytest.approx(case["v_lock"], abs=1e-3)
    assert result["vco2_kvco_hold"] == pytest.approx(case["kvco"], rel=0.05)


def test_tanks_lags(tanks_fit):
    case, result = tanks_fit
    assert result["vco2_lag"] == pytest.approx(case["fast_lag"], abs=1e-9)
    lags = sorted([(result["vco2_slow_k1"], result["vco2_slow_t1"]), (result["vco2_slow_k2"], result["vco2_slow_t2"])])
    assert lags[-1][1] == pytest.approx(case["slow_t1"])
    assert result["vco2_slow_k1"] + result["vco2_slow_k2"] == pytest.approx(case["slow_k1"], rel=0.2)
    assert lags[0][0] < 0.01


def test_tanks_vco1_pin_and_beat(tanks_fit):
    case, result = tanks_fit
    assert result["vco1_f"] == pytest.approx(case["f1"], abs=20e3)
    assert result["pin_current"] == pytest.approx(case["pin_current"], rel=0.05)
    assert result["pin_current_end"] == pytest.approx(case["pin_current"], rel=0.05)
    assert result["beat_amplitude"] == pytest.approx(case["beat_amplitude"], rel=0.01)
    assert result["limiter_rise_v"] == pytest.approx(case["limiter_rise_v"], abs=2e-3)
    assert result["limiter_fall_v"] == pytest.approx(case["limiter_fall_v"], abs=2e-3)


def test_tanks_pin_current_needs_cvar(tmp_path):
    case = SET["tanks"]
    tank_record(tmp_path / "model_tanks.txt", case)
    result = fit.tanks(tmp_path / "model_tanks.txt", case["vdd"], case["ramp"], case["hold"], 0.025, 4e6)
    assert abs(result["pin_current"] - case["pin_current"]) > 0.2 * case["pin_current"]


def test_tanks_without_cycles(tmp_path):
    case = SET["tanks"]
    time = np.arange(0, case["stop"], 1e-9)
    flat = np.zeros_like(time)
    wrdata(tmp_path / "dead.txt", time, flat, flat, flat, flat, flat, flat)
    with pytest.raises(fit.FitError, match="too few tank cycles"):
        fit.tanks(tmp_path / "dead.txt", case["vdd"], case["ramp"], case["hold"], 0.025, 4e6)


# ---------------------------------------------------------------------------
# Combiner
# ---------------------------------------------------------------------------

def test_combiner_coefficients(tmp_path):
    case = SET["combiner"]
    time = np.arange(0, case["stop"] + case["step"] / 2, case["step"])
    d1 = case["amplitude"] * np.sin(2 * np.pi * case["f1"] * time)
    d2 = case["amplitude"] * np.sin(2 * np.pi * case["f2"] * time + 0.7)
    x1 = np.interp(time - case["lag1"], time, d1)
    x2 = np.interp(time - case["lag2"], time, d2)
    c = case["coefficients"]
    out = (c["comb_c0"] + c["comb_a1"] * x1 + c["comb_b1"] * x2 + c["comb_a2"] * x1 ** 2 + c["comb_b2"] * x2 ** 2
           + c["comb_a3"] * x1 ** 3 + c["comb_b3"] * x2 ** 3 + c["comb_a2b1"] * x1 * x1 * x2
           + c["comb_a1b2"] * x1 * x2 * x2)
    wrdata(tmp_path / "rfout.txt", time, d1, d2, out)
    result = fit.combiner(tmp_path / "rfout.txt", *case["window"], 3)
    assert result["comb_lag1"] == pytest.approx(case["lag1"], abs=1e-15)
    assert result["comb_lag2"] == pytest.approx(case["lag2"], abs=1e-15)
    for name, value in c.items():
        if name == "comb_c0":
            continue  # the fit removes the mean of rfout
        assert result[name] == pytest.approx(value, rel=1e-3, abs=1e-7), name
    assert result["comb_fit_residual_pct"] < 0.01
    assert result["tank1_amplitude"] == pytest.approx(case["amplitude"], rel=1e-3)


def test_main_prints_parameters_and_fails_on_a_bad_record(tmp_path, capsys):
    assert fit.main(["combiner", str(tmp_path / "absent.txt"), "--start", "0", "--stop", "1e-7"]) == 1
    assert "fit: error" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# records.py
# ---------------------------------------------------------------------------

def test_step_response(tmp_path):
    case = SET["step"]
    time = np.arange(0, case["stop"] + 20e-9, case["step"])
    after = np.clip(time - case["at"], 0, None)
    extra = case["kick"] * case["tau"] * (1 - np.exp(-after / case["tau"]))
    first = 0.4 * np.sin(2 * np.pi * case["f1"] * time)
    second = 0.4 * np.sin(2 * np.pi * ((case["f1"] + 10e6) * time + extra) + 0.9)
    np.savetxt(tmp_path / "step.txt", np.stack((time, first, second), axis=1), fmt="%.12e")
    result = records.step(tmp_path / "step.txt", case["at"], case["stop"])
    assert result["step_peak_error_khz"] == pytest.approx(case["peak_error_khz"], abs=1.5)
    assert result["step_settle_us"] == pytest.approx(case["settle_us"], abs=1e-9)
    assert result["step_error_-0200ns_khz"] == pytest.approx(0.0, abs=0.5)


def test_step_never_settles(tmp_path):
    case = SET["step"]
    time = np.arange(0, case["stop"] + 20e-9, case["step"])
    first = 0.4 * np.sin(2 * np.pi * case["f1"] * time)
    second = 0.4 * np.sin(2 * np.pi * (case["f1"] + 10.05e6) * time)
    np.savetxt(tmp_path / "off.txt", np.stack((time, first, second), axis=1), fmt="%.12e")
    with pytest.raises(records.spacing.RecordError, match="not back within 20 kHz"):
        records.step(tmp_path / "off.txt", case["at"], case["stop"])


def test_spectral_lines(tmp_path):
    case = SET["lines"]
    time = np.arange(0, case["stop"] + 0.1e-6, case["step"])
    a = case["amplitude"]
    f1, f2 = case["f1"], case["f2"]
    volts = (0.45 + a * np.sin(2 * np.pi * f1 * time) + a * np.sin(2 * np.pi * f2 * time + 0.5)
             + a * 10 ** (case["line_below_20mhz_dbc"] / 20) * np.sin(2 * np.pi * (f1 - 20e6) * time)
             + a * 10 ** (case["line_above_20mhz_dbc"] / 20) * np.sin(2 * np.pi * (f2 + 20e6) * time)
             + a * 10 ** (case["tone1_skirt_plus1mhz_dbc"] / 20) * np.sin(2 * np.pi * (f1 + 1e6) * time))
    np.savetxt(tmp_path / "rfout.txt", np.stack((time, volts), axis=1), fmt="%.12e")
    result = records.lines(tmp_path / "rfout.txt", case["start"], case["stop"], f1, f2)
    for name in ("line_below_20mhz_dbc", "line_above_20mhz_dbc", "tone1_skirt_plus1mhz_dbc"):
        assert result[name] == pytest.approx(case[name], abs=0.2), name
    assert result["line_below_30mhz_dbc"] < -100
    assert result["tone2_skirt_minus5mhz_dbc"] < -100
