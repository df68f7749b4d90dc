# ---------------------------------------------------------------------------
# plots.py    datasheet curves from a pll bench run folder
# ---------------------------------------------------------------------------
"""Writes doc/lock_typ.png and doc/spectrum_typ.png, which are generated files.

python3 doc/plots.py build/run_pll_typ/spec/pll/typ
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import spacing  # noqa: E402
import spectrum  # noqa: E402

RELEASE = 0.2e-6


def lock_curve(run, out):
    time, first, second = spacing.read_record(run / "tanks.txt")
    edges1, edges2 = spacing.crossings(time, first), spacing.crossings(time, second)
    starts = np.arange(RELEASE, time[-1] - 200e-9, 20e-9)
    offset = [spacing.spacing(edges1, edges2, a, a + 200e-9) for a in starts]
    figure, (wide, close) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    wide.plot((starts + 100e-9 - RELEASE) * 1e6, np.array(offset) / 1e6)
    wide.set_ylabel("f2 - f1 (MHz)")
    wide.grid(True)
    close.plot((starts + 100e-9 - RELEASE) * 1e6, (np.array(offset) - 10e6) / 1e3)
    close.axhspan(-20, 20, color="0.85")
    close.set_ylim(-200, 200)
    close.set_ylabel("f2 - f1 - 10 MHz (kHz)")
    close.set_xlabel("time after preset release (us), 200 ns windows")
    close.grid(True)
    figure.suptitle("Acquisition at typ, bench pll (transistors)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def spectrum_curve(run, out):
    time, volts = spectrum.read_record(run / "rfout.txt")
    start, stop, points = RELEASE + 2.5e-6, RELEASE + 3.5e-6, 2 ** 18
    grid, samples = spectrum.resample(time, volts, start, stop, points)
    samples = samples - samples.mean()
    window = spectrum.blackman_harris(points)
    level = np.abs(np.fft.rfft(samples * window, 8 * points)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(8 * points, grid[1] - grid[0])
    dbm = 10 * np.log10(np.maximum(level, 1e-12) ** 2 / (2 * spectrum.LOAD_OHMS) / 1e-3)
    band = (frequency > 0.96e9) & (frequency < 1.03e9)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency[band] / 1e9, dbm[band], linewidth=0.8)
    axis.set_ylim(-120, -20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_title("rfout at typ, 1 us record after lock, bench pll")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    lock_curve(folder, ROOT / "doc/lock_typ.png")
    spectrum_curve(folder, ROOT / "doc/spectrum_typ.png")
