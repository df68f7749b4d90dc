# ---------------------------------------------------------------------------
# test_spacing.py    tone spacing and lock time on synthetic tanks
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import spacing  # noqa: E402

SET = json.loads((ROOT / "tests/cases/spacing.json").read_text())
RELEASE = SET["release"]
START, STOP = SET["record"]


def tanks(case, swap=False):
    """Two sines whose spacing is offset + kick exp(-(t - release) / tau) after release."""
    time = np.arange(0, STOP + 20e-9, SET["step"])
    after = np.clip(time - RELEASE, 0, None)
    extra = case["kick"] * case["tau"] * (1 - np.exp(-after / case["tau"])) if case["tau"] else 0 * time
    if case["tau"]:
        extra = extra + case["kick"] * np.minimum(time, RELEASE)
    phase1 = case["f1"] * time
    phase2 = (case["f1"] + case["offset"]) * time + extra
    first, second = 0.4 * np.sin(2 * math.pi * phase1 + 0.3), 0.4 * np.sin(2 * math.pi * phase2 + 1.1)
    return (time, second, first) if swap else (time, first, second)


@pytest.mark.parametrize("case", SET["cases"], ids=[case["name"] for case in SET["cases"]])
def test_figures(case):
    result = spacing.figures(*tanks(case), RELEASE, START, STOP)
    assert result["spacing_error_khz"] == pytest.approx(case["spacing_error_khz"], abs=0.5)
    assert result["upper_side"] == case["upper_side"]
    assert result["locked"] == case["locked"]
    if case["lock_time_us"] is None:
        assert "lock_time_us" not in result
    else:
        assert result["lock_time_us"] == pytest.approx(case["lock_time_us"], abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_tank_frequencies_over_the_record(swap):
    # tank2's kick in the settling case has decayed to a few hertz by the
    # record, so each tank reads its own frequency
    case = next(case for case in SET["cases"] if case["name"] == "settling")
    result = spacing.figures(*tanks(case, swap), RELEASE, START, STOP)
    first, second = case["f1"], case["f1"] + case["offset"]
    if swap:
        first, second = second, first
    assert result["tank1_mhz"] * 1e6 == pytest.approx(first, abs=2e3)
    assert result["tank2_mhz"] * 1e6 == pytest.approx(second, abs=2e3)


def test_settling_lock_time_is_first_good_window():
    # the 200 ns mean of the kick is within 20 kHz from the window starting
    # at 1.3 us after release, and not from the one before
    case = next(case for case in SET["cases"] if case["name"] == "settling")
    tau, kick = case["tau"], case["kick"]
    mean = lambda start: kick * tau / 200e-9 * (math.exp(-start / tau) - math.exp(-(start + 200e-9) / tau))
    assert mean(1.3e-6) <= 20e3 < mean(1.2e-6)


def test_swapped_tanks_read_lower_side():
    case = SET["cases"][0]
    result = spacing.figures(*tanks(case, swap=True), RELEASE, START, STOP)
    assert result["upper_side"] == 0
    assert result["locked"] == 0


def test_record_outside_run_fails():
    case = SET["cases"][0]
    time, first, second = tanks(case)
    keep = time < 3.0e-6
    with pytest.raises(spacing.RecordError, match="outside"):
        spacing.figures(time[keep], first[keep], second[keep], RELEASE, START, STOP)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(spacing.RecordError, match="empty|cannot read"):
        spacing.read_record(path)


def test_garbled_file_fails():
    with pytest.raises(spacing.RecordError, match="cannot read"):
        spacing.read_record(ROOT / "tests/cases/garbled_record.txt")


def test_command_line_fails_on_garbled_input(capsys):
    assert spacing.main([str(ROOT / "tests/cases/garbled_record.txt"), "--release", "0", "--start", "0", "--stop", "1e-6"]) == 1
    assert "error" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# valid
# ---------------------------------------------------------------------------

def valid_record(rise, fall=None, vdd=1.2):
    time = np.arange(0, STOP + 20e-9, 1e-9)
    level = np.where(time >= rise, vdd, 0.0)
    if fall is not None:
        level = np.where(time >= fall, 0.0, level)
    return time, level


def test_valid_rises_before_record():
    result = spacing.valid_figures(*valid_record(2.1e-6), 1.2, RELEASE, START, STOP)
    assert result["valid"] == 1
    assert result["valid_time_us"] == pytest.approx(1.9, abs=2e-3)


def test_valid_rising_inside_record_fails_the_record():
    result = spacing.valid_figures(*valid_record(3.0e-6), 1.2, RELEASE, START, STOP)
    assert result["valid"] == 0
    assert result["valid_time_us"] == pytest.approx(2.8, abs=2e-3)


def test_valid_falling_again_has_no_time():
    result = spacing.valid_figures(*valid_record(1.0e-6, fall=3.5e-6), 1.2, RELEASE, START, STOP)
    assert result["valid"] == 0
    assert "valid_time_us" not in result


def test_valid_threshold_is_half_the_supply():
    time, level = valid_record(1.0e-6, vdd=1.32)
    assert spacing.valid_figures(time, 0.52 * level, 1.32, RELEASE, START, STOP)["valid"] == 1
    assert spacing.valid_figures(time, 0.48 * level, 1.32, RELEASE, START, STOP)["valid"] == 0


def test_locked_requires_valid(tmp_path):
    case = SET["cases"][0]
    time, first, second = tanks(case)
    tank_path, valid_path = tmp_path / "tanks.txt", tmp_path / "valid.txt"
    np.savetxt(tank_path, np.column_stack([time, first, second])[::4])
    arguments = [str(tank_path), "--release", str(RELEASE), "--start", str(START), "--stop", str(STOP)]
    for rise, locked in ((1.0e-6, 1), (3.0e-6, 0)):
        np.savetxt(valid_path, np.column_stack(valid_record(rise)))
        output = tmp_path / f"out{locked}.txt"
        with open(output, "w") as stream:
            old, sys.stdout = sys.stdout, stream
            try:
                assert spacing.main(arguments + ["--valid", str(valid_path), "--vdd", "1.2"]) == 0
            finally:
                sys.stdout = old
        assert f"locked = {locked}" in output.read_text().splitlines()


def test_short_valid_record_fails():
    time, level = valid_record(1.0e-6)
    keep = time < 3.0e-6
    with pytest.raises(spacing.RecordError, match="cover"):
        spacing.valid_figures(time[keep], level[keep], 1.2, RELEASE, START, STOP)


def test_garbled_valid_file_fails():
    with pytest.raises(spacing.RecordError, match="cannot read"):
        spacing.read_valid(ROOT / "tests/cases/garbled_record.txt")
