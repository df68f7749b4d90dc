# ---------------------------------------------------------------------------
# test_spectrum.py    spectral measurement against synthetic two-tones
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

# one thread, as in the benches' post scripts
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "two_tone.toml"
FAULTS = ROOT / "tests" / "faults"

# A patched copy of meas/ is tested by pointing AMATONE_MEAS at it.
MEAS = Path(os.environ.get("AMATONE_MEAS", ROOT / "meas"))

loader = importlib.util.spec_from_file_location("spectrum", MEAS / "spectrum.py")
spectrum = importlib.util.module_from_spec(loader)
loader.loader.exec_module(spectrum)

with open(CASES, "rb") as handle:
    TABLE = tomllib.load(handle)
RECORDS = {case["name"]: case for case in TABLE["record"]}
SHORTS = {case["name"]: case for case in TABLE["short"]}

TONE_TOLERANCE_DB = 0.05
SPUR_TOLERANCE_DB = 0.5


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def times(begin, end, step, jitter, seed):
    generator = np.random.default_rng(seed)
    count = int((end - begin) / step * 1.1) + 10
    steps = step * (1 + jitter * generator.uniform(-1, 1, count))
    stamps = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return stamps[stamps <= end]


def two_tone(case, time):
    """The case's signal, with its spurs planted against the weaker tone."""
    tone1, tone2 = case["f1"] + case["offset"], case["f2"] + case["offset"]
    weaker = min(case["amplitude1"], case["amplitude2"])
    parts = [
        (case["amplitude1"], tone1, 0.3),
        (case["amplitude2"], tone2, 1.9),
        (weaker * 10 ** (case["spur_2f2_f1"] / 20), 2 * tone2 - tone1, 4.0),
        (weaker * 10 ** (case["spur_2f1_f2"] / 20), 2 * tone1 - tone2, 5.2),
        (case["harmonic"], 2 * tone1, 2.2),
    ]
    return case["dc"] + sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                            for amplitude, frequency, phase in parts)


def write_record(path, time, volts):
    np.savetxt(path, np.column_stack((time, volts)), fmt=" %.10e  %.10e ")
    return path


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    made = {}
    for seed, (name, case) in enumerate(RECORDS.items()):
        time = times(case["start"] - 20e-9, case["stop"] + 2e-9, case["step"], case["jitter"], seed)
        made[name] = write_record(folder / f"{name}.txt", time, two_tone(case, time))
    return made


@pytest.fixture(scope="module")
def measured(records):
    done = {}

    def figures(name, swapped=False):
        case = RECORDS[name]
        f1, f2 = (case["f2"], case["f1"]) if swapped else (case["f1"], case["f2"])
        if (name, swapped) not in done:
            done[name, swapped] = spectrum.measure(records[name], f1, f2, case["start"], case["stop"])
        return done[name, swapped]

    return figures


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", RECORDS)
def test_tone_powers(measured, name):
    case, figures = RECORDS[name], measured(name)
    assert figures["tone1_dbm"] == pytest.approx(case["tone1_dbm"], abs=TONE_TOLERANCE_DB)
    assert figures["tone2_dbm"] == pytest.approx(case["tone2_dbm"], abs=TONE_TOLERANCE_DB)


@pytest.mark.parametrize("name", RECORDS)
def test_tone_frequencies(measured, name):
    case, figures = RECORDS[name], measured(name)
    hundredth_bin = 0.01 / (case["stop"] - case["start"])
    assert figures["tone1_ghz"] * 1e9 == pytest.approx(case["f1"] + case["offset"], abs=hundredth_bin)
    assert figures["tone2_ghz"] * 1e9 == pytest.approx(case["f2"] + case["offset"], abs=hundredth_bin)


@pytest.mark.parametrize("name", RECORDS)
def test_planted_spurs(measured, name):
    case, figures = RECORDS[name], measured(name)
    assert figures["spur_2f2_f1_dbc"] == pytest.approx(case["spur_2f2_f1"], abs=SPUR_TOLERANCE_DB)
    assert figures["spur_2f1_f2_dbc"] == pytest.approx(case["spur_2f1_f2"], abs=SPUR_TOLERANCE_DB)
    assert figures["im3_dbc"] == pytest.approx(max(case["spur_2f2_f1"], case["spur_2f1_f2"]), abs=SPUR_TOLERANCE_DB)


@pytest.mark.parametrize("name", RECORDS)
def test_tones_in_either_order(measured, name):
    case = RECORDS[name]
    straight, swapped = measured(name), measured(name, swapped=True)
    assert swapped["tone1_dbm"] == pytest.approx(straight["tone2_dbm"], abs=0.01)
    assert swapped["tone2_dbm"] == pytest.approx(straight["tone1_dbm"], abs=0.01)
    assert swapped["spur_2f2_f1_dbc"] == pytest.approx(straight["spur_2f1_f2_dbc"], abs=0.01)
    assert swapped["spur_2f1_f2_dbc"] == pytest.approx(straight["spur_2f2_f1_dbc"], abs=0.01)
    assert swapped["spur_2f2_f1_dbc"] == pytest.approx(case["spur_2f1_f2"], abs=SPUR_TOLERANCE_DB)
    assert swapped["spur_2f1_f2_dbc"] == pytest.approx(case["spur_2f2_f1"], abs=SPUR_TOLERANCE_DB)
    assert swapped["im3_dbc"] == pytest.approx(straight["im3_dbc"], abs=0.01)


def test_command_line(records):
    case = RECORDS["combiner_window"]
    done = subprocess.run([sys.executable, str(MEAS / "spectrum.py"), str(records["combiner_window"]),
                           "--f1", str(case["f1"]), "--f2", str(case["f2"]),
                           "--start", str(case["start"]), "--stop", str(case["stop"])],
                          capture_output=True, text=True, check=True)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(printed["tone1_dbm"]) == pytest.approx(case["tone1_dbm"], abs=TONE_TOLERANCE_DB)
    assert float(printed["im3_dbc"]) == pytest.approx(case["spur_2f2_f1"], abs=SPUR_TOLERANCE_DB)


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", SHORTS)
def test_truncated_record_fails(tmp_path, name):
    case = SHORTS[name]
    assert case["length"] * abs(case["f2"] - case["f1"]) < 2
    time = times(0.0, case["length"], case["step"], 0.3, 7)
    volts = np.cos(2 * np.pi * case["f1"] * time) + np.cos(2 * np.pi * case["f2"] * time)
    path = write_record(tmp_path / "short.txt", time, 0.01 * volts)
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.measure(path, case["f1"], case["f2"])


@pytest.mark.parametrize("text, cause", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0.0e+00  1.2e+00\n 1.0e-11  garbage\n", "garbled"),
    (" 0.0e+00  1.2e+00  3.0e+00\n", "garbled"),
    ("\x00\xff\xfe binary\n", "garbled"),
    (" 0.0e+00  nan\n 1.0e-11  1.2e+00\n", "non-finite"),
    (" 2.0e-11  1.2e+00\n 1.0e-11  1.2e+00\n", "backwards"),
])
def test_bad_file_fails(tmp_path, text, cause):
    path = tmp_path / "bad.txt"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(spectrum.SpectrumError, match=cause):
        spectrum.measure(path, 0.99e9, 1.00e9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.measure(tmp_path / "absent.txt", 0.99e9, 1.00e9)


def test_missing_tone_fails(tmp_path):
    time = times(0.0, 1e-6, 10e-12, 0.3, 11)
    path = write_record(tmp_path / "one_tone.txt", time, 0.01 * np.cos(2 * np.pi * 0.99e9 * time))
    with pytest.raises(spectrum.SpectrumError, match="no tone found"):
        spectrum.measure(path, 0.99e9, 1.00e9)


def test_command_line_failure(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0e+00  1.2e+00\n what\n")
    done = subprocess.run([sys.executable, str(MEAS / "spectrum.py"), str(path), "--f1", "0.99e9", "--f2", "1.00e9"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "garbled" in done.stderr
    assert "=" not in done.stdout


# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------

@pytest.mark.skipif("AMATONE_MEAS" in os.environ, reason="runs on the project's own meas/ only")
@pytest.mark.parametrize("patch", ["spectrum_half_amplitude.patch", "spectrum_swapped_sign.patch"])
def test_fault_is_caught(tmp_path, patch):
    shutil.copytree(MEAS, tmp_path / "meas", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", "-p1", str(FAULTS / patch)], cwd=tmp_path, check=True)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(Path(__file__))],
                          cwd=ROOT, env=os.environ | {"AMATONE_MEAS": str(tmp_path / "meas")},
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stdout[-2000:]
    assert re.search(r"\d+ failed", done.stdout)
