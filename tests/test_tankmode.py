# ---------------------------------------------------------------------------
# test_tankmode.py    tank difference and common mode on synthetic tanks
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEAS = Path(os.environ.get("AMATONE_MEAS", ROOT / "meas"))

loader = importlib.util.spec_from_file_location("tankmode", MEAS / "tankmode.py")
tankmode = importlib.util.module_from_spec(loader)
loader.loader.exec_module(tankmode)


# ---------------------------------------------------------------------------
# Synthetic tanks
# ---------------------------------------------------------------------------
# Each side swings half the difference about 1.2 V, with a common mode at
# twice the tone, a tenth of it at twice the other tank's tone (other Hz
# away) and a third harmonic of the difference. Steps wander by 30%, as ngspice's do.

def tank(tone, diff, cm, phase, other=10e6, delay=0.0, stop=300e-9, seed=3):
    generator = np.random.default_rng(seed)
    steps = 10e-12 * (1 + 0.3 * generator.uniform(-1, 1, int(stop / 10e-12 * 1.2)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    angle = 2 * np.pi * tone * (time - delay) + 0.7
    difference = diff * np.sin(angle) + 0.02 * diff * np.sin(3 * angle + 1.1)
    common = (1.2 + cm * np.sin(2 * angle + np.radians(phase))
              + 0.1 * cm * np.sin(4 * np.pi * (tone + other) * time + 0.3))
    return time, common + 0.5 * difference, common - 0.5 * difference


def write(path, time, p, n):
    np.savetxt(path, np.column_stack((time, p, n)), fmt=" %.10e")
    return path


@pytest.mark.parametrize("tone, diff, cm, phase", [
    (0.99e9, 0.80, 0.050, 35.0),
    (1.00e9, 0.95, 0.020, -120.0),
    (1.01e9, 0.40, 0.100, 170.0),
])
def test_known_tank(tone, diff, cm, phase):
    time, p, n = tank(tone, diff, cm, phase)
    figures = tankmode.tank_mode(time, p, n, 50e-9, 300e-9)
    assert figures["tone_ghz"] * 1e9 == pytest.approx(tone, rel=1e-5)
    assert figures["diff_vpk"] == pytest.approx(diff, rel=0.01)
    assert figures["cm2_mv"] == pytest.approx(1e3 * cm, rel=0.02)
    assert figures["cm2_deg"] == pytest.approx(phase, abs=1.0)


def test_sides_swapped():
    # the difference turns over, twice its phase does not, so only the
    # common mode's sign moves its phase
    time, p, n = tank(0.99e9, 0.8, 0.05, 35.0)
    straight = tankmode.tank_mode(time, p, n)
    swapped = tankmode.tank_mode(time, n, p)
    assert swapped["cm2_deg"] == pytest.approx(straight["cm2_deg"], abs=0.5)
    mean = 0.5 * (p + n)
    inverted = tankmode.tank_mode(time, p - 2 * (mean - 1.2), n - 2 * (mean - 1.2))
    assert inverted["cm2_mv"] == pytest.approx(straight["cm2_mv"], rel=1e-3)
    assert abs(abs(inverted["cm2_deg"] - straight["cm2_deg"]) - 180.0) < 1.0


def test_time_origin_does_not_move_the_phase():
    early = tankmode.tank_mode(*tank(0.99e9, 0.8, 0.05, 60.0))
    late = tankmode.tank_mode(*tank(0.99e9, 0.8, 0.05, 60.0, delay=0.37e-9))
    assert late["cm2_deg"] == pytest.approx(early["cm2_deg"], abs=0.5)
    assert late["cm2_deg"] == pytest.approx(60.0, abs=1.0)


def test_command_line(tmp_path):
    path = write(tmp_path / "tank.txt", *tank(1.00e9, 0.9, 0.04, -45.0))
    done = subprocess.run([sys.executable, str(MEAS / "tankmode.py"), str(path),
                           "--start", "100e-9", "--prefix", "tank2_"],
                          capture_output=True, text=True, check=True)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(printed["tank2_diff_vpk"]) == pytest.approx(0.9, rel=0.01)
    assert float(printed["tank2_cm2_mv"]) == pytest.approx(40.0, rel=0.02)
    assert float(printed["tank2_cm2_deg"]) == pytest.approx(-45.0, abs=1.0)


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

def test_short_window_fails():
    time, p, n = tank(1.00e9, 0.9, 0.04, 0.0)
    with pytest.raises(tankmode.RecordError, match="periods"):
        tankmode.tank_mode(time, p, n, 100e-9, 110e-9)


def test_dead_tank_fails():
    time, p, n = tank(1.00e9, 0.9, 0.04, 0.0)
    with pytest.raises(tankmode.RecordError, match="periods"):
        tankmode.tank_mode(time, p * 0 + 1.2, n * 0 + 1.2)


@pytest.mark.parametrize("text, cause", [
    ("", "empty"),
    (" 0.0e+00  1.2e+00  1.2e+00\n 1.0e-11  1.2e+00\n", "garbled"),
    (" 0.0e+00  1.2e+00  what\n", "garbled"),
    ("\x00\xff\xfe binary\n", "garbled"),
    (" 0.0e+00  nan  1.2e+00\n 1.0e-11  1.2e+00  1.2e+00\n", "non-finite"),
    (" 2.0e-11  1.2e+00  1.2e+00\n 1.0e-11  1.2e+00  1.2e+00\n", "does not increase"),
])
def test_bad_file_fails(tmp_path, text, cause):
    path = tmp_path / "bad.txt"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(tankmode.RecordError, match=cause):
        tankmode.read_record(path)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(MEAS / "tankmode.py"), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert "=" not in done.stdout
