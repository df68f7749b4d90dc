# ---------------------------------------------------------------------------
# test_lines.py    tank lines and control ripple against synthetic records
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEAS = Path(os.environ.get("AMATONE_MEAS", ROOT / "meas"))
sys.path.insert(0, str(MEAS))

loader = importlib.util.spec_from_file_location("lines", MEAS / "lines.py")
lines = importlib.util.module_from_spec(loader)
loader.loader.exec_module(lines)

with open(ROOT / "tests" / "cases" / "lines.toml", "rb") as handle:
    CASE = tomllib.load(handle)

REFERENCE = 10e6
LINE_TOLERANCE_DB = 0.5
RIPPLE_TOLERANCE = 0.02


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def times(begin, end, step, jitter, seed):
    generator = np.random.default_rng(seed)
    count = int((end - begin) / step * 1.1) + 10
    stamps = begin + np.concatenate(([0.0], np.cumsum(step * (1 + jitter * generator.uniform(-1, 1, count)))))
    return stamps[stamps <= end]


def tank(time, spec):
    """A carrier with its four reference lines, each at its own phase."""
    parts = [(1.0, 0.0, 0.4)]
    for offset, label in ((REFERENCE, "10"), (2 * REFERENCE, "20")):
        parts.append((10 ** (spec[f"lower{label}"] / 20), -offset, 1.1 + offset / 1e7))
        parts.append((10 ** (spec[f"upper{label}"] / 20), offset, 2.3 + offset / 1e7))
    return spec["amplitude"] * sum(a * np.cos(2 * np.pi * (spec["carrier"] + f) * time + p) for a, f, p in parts)


def control(time, spec):
    return (spec["dc"] + 1e-3 * spec["ripple1"] * np.cos(2 * np.pi * REFERENCE * time + 0.7)
            + 1e-3 * spec["ripple2"] * np.sin(2 * np.pi * 2 * REFERENCE * time + 0.2))


def write(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lines")
    record = CASE["record"]
    time = times(record["start"] - 20e-9, record["stop"] + 20e-9, record["step"], record["jitter"], 7)
    tanks = folder / "tanks.txt"
    write(tanks, time, [tank(time, CASE["tank1"]), tank(time, CASE["tank2"])])
    loop_time = times(record["start"] - 20e-9, record["stop"] + 20e-9, 50e-12, record["jitter"], 8)
    loop = folder / "loop.txt"
    write(loop, loop_time, [control(loop_time, CASE["vctrl"]), np.full_like(loop_time, 0.5)])
    return tanks, loop


def measured(records):
    tanks, loop = records
    record = CASE["record"]
    return lines.figures(str(tanks), str(loop), 0.99e9, 1.00e9, REFERENCE, record["start"], record["stop"])


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tank1", "tank2"])
def test_lines_each_side(records, name):
    figures = measured(records)
    spec = CASE[name]
    assert figures[f"{name}_ghz"] == pytest.approx(spec["carrier"] / 1e9, abs=1e-5)
    for label in ("10", "20"):
        for side in ("lower", "upper"):
            assert figures[f"{name}_{side}{label}_dbc"] == pytest.approx(spec[f"{side}{label}"], abs=LINE_TOLERANCE_DB)


def test_ripple(records):
    figures = measured(records)
    assert figures["vctrl_ripple1_mv"] == pytest.approx(CASE["vctrl"]["ripple1"], rel=RIPPLE_TOLERANCE)
    assert figures["vctrl_ripple2_mv"] == pytest.approx(CASE["vctrl"]["ripple2"], rel=RIPPLE_TOLERANCE)


def test_command_line(records):
    tanks, loop = records
    record = CASE["record"]
    result = subprocess.run([sys.executable, str(MEAS / "lines.py"), str(tanks), str(loop), "--f1", "0.99e9",
                             "--f2", "1.00e9", "--start", str(record["start"]), "--stop", str(record["stop"])],
                            capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["tank2_upper10_dbc"]) == pytest.approx(CASE["tank2"]["upper10"], abs=LINE_TOLERANCE_DB)
    assert float(printed["vctrl_ripple1_mv"]) == pytest.approx(CASE["vctrl"]["ripple1"], rel=RIPPLE_TOLERANCE)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_truncated_record(records):
    tanks, loop = records
    start = CASE["record"]["start"]
    with pytest.raises(lines.SpectrumError, match="too short"):
        lines.figures(str(tanks), str(loop), 0.99e9, 1.00e9, REFERENCE, start, start + 300e-9)


def test_window_outside_record(records):
    tanks, loop = records
    with pytest.raises(lines.SpectrumError, match="outside"):
        lines.figures(str(tanks), str(loop), 0.99e9, 1.00e9, REFERENCE, 2.0e-6, 3.0e-6)


def test_no_carrier(records):
    tanks, loop = records
    record = CASE["record"]
    with pytest.raises(lines.SpectrumError, match="no carrier"):
        lines.figures(str(tanks), str(loop), 0.95e9, 1.00e9, REFERENCE, record["start"], record["stop"])


def test_missing_file(tmp_path, records):
    tanks, loop = records
    record = CASE["record"]
    with pytest.raises(lines.SpectrumError, match="cannot read"):
        lines.figures(str(tmp_path / "absent.txt"), str(loop), 0.99e9, 1.00e9, REFERENCE, record["start"], record["stop"])


def test_garbled_line(tmp_path, records):
    tanks, loop = records
    text = tanks.read_text().splitlines()
    text[100] = text[100].rsplit(" ", 1)[0]
    broken = tmp_path / "tanks.txt"
    broken.write_text("\n".join(text) + "\n")
    record = CASE["record"]
    with pytest.raises(lines.SpectrumError, match="line 101"):
        lines.figures(str(broken), str(loop), 0.99e9, 1.00e9, REFERENCE, record["start"], record["stop"])


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(MEAS / "lines.py"), str(tmp_path / "a.txt"), str(tmp_path / "b.txt"),
                             "--f1", "0.99e9", "--f2", "1.00e9", "--start", "0", "--stop", "1e-6"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
