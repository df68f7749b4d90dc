# ---------------------------------------------------------------------------
# plots.py    datasheet curves from bench run folders
# ---------------------------------------------------------------------------
"""Writes the PNGs of doc/datasheet.rst, which are generated files.

python3 doc/plots.py [--pll DIR] [--powerup DIR] [--tuning DIR] [--sweep DIR] [--supply DIR] [--noise DIR] [CURVE ...]
python3 doc/plots.py PLL_RUN_DIR

Each option overrides one entry of RUNS. A run folder that a curve needs and
that is missing stops the script.
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import spacing  # noqa: E402
import spectrum  # noqa: E402

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Folders relative to the project's root. tuning holds one folder a corner,
# as make tuning leaves them.

RUNS = {
    "pll":     "build/signoff/amatone/spec/pll/typ",       # bench pll of a CI run
    "powerup": "build/signoff/amatone/spec/powerup/typ",   # bench powerup of a CI run
    "tuning":  "build/sim/tuning/spec/tuning",
    "sweep":   "build/sim/ds-combiner_sweep-typ-tailf/spec/combiner_sweep/typ",
    "supply":  "build/sim/ds-supply-typ/spec/supply/typ",
    "noise":   "build/sim/ds-noise-typ/spec/noise/typ",
}

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
RELEASE = 0.2e-6


def save(figure, out, run):
    # the run named from its build folder, as in the project or a clean clone
    parts = run.parts
    name = "/".join(parts[parts.index("build"):]) if "build" in parts else str(run)
    figure.savefig(out, dpi=80, metadata={"Software": f"doc/plots.py from {name}"})
    plt.close(figure)


def figures(path):
    """The 'name = number' lines that a bench printed."""
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# ---------------------------------------------------------------------------
# Acquisition and spectrum, bench pll
# ---------------------------------------------------------------------------

def lock_curve(run, out, title="Acquisition at typ, bench pll (transistors)"):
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
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, out, run)


def powerup_curve(run, out):
    lock_curve(run, out, "Acquisition from power-up at typ, bench powerup (transistors)")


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
    save(figure, out, run)


# ---------------------------------------------------------------------------
# Tuning curves, design bench tuning
# ---------------------------------------------------------------------------

SWEEP_LINE = re.compile(r"^sweep vtune (\S+) V\s+vco1 (\S+) GHz\s+vco2 (\S+) GHz")


def tuning_curves(run, out):
    figure, (axis, apart) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 1.3)})
    axis.axhspan(0.97, 1.03, color="0.9")
    for corner, colour in zip(CORNERS, ("k", "tab:red", "tab:blue", "tab:green")):
        log = run / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"plots.py: {log} is missing")
        points = [SWEEP_LINE.match(line) for line in log.read_text(errors="replace").splitlines()]
        table = np.array([[float(x) for x in m.groups()] for m in points if m])
        if len(table) < 3:
            raise SystemExit(f"plots.py: {log} holds no tuning sweep")
        # the last point is vtune at vdd, outside the window
        vtune, vco1, vco2 = table[:-1].T
        axis.plot(vtune, vco1, "-o", color=colour, markersize=3, label=f"{corner}, VCO1")
        axis.plot(vtune, vco2, "--", color=colour, linewidth=0.8, label=f"{corner}, VCO2")
        apart.plot(vtune, (vco2 - vco1) * 1e3, "-o", color=colour, markersize=3)
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning curves of both loadings, bench tuning (schematic)")
    axis.grid(True)
    axis.legend(fontsize=7, ncol=2)
    apart.set_xlabel("vtune (V)")
    apart.set_ylabel("VCO2 - VCO1 (MHz)")
    apart.grid(True)
    figure.tight_layout()
    save(figure, out, run)


# ---------------------------------------------------------------------------
# Combiner IM3 and OIP3, bench combiner_sweep
# ---------------------------------------------------------------------------

def combiner_im3(run, out):
    values = figures(run / "command.log")
    tags = [name[len("tone_dbm_"):] for name in values if name.startswith("tone_dbm_")]
    if len(tags) < 3 or "oip3_dbm" not in values:
        raise SystemExit(f"plots.py: {run / 'command.log'} holds no level sweep and OIP3")
    level = np.array([float(tag.replace("m", "-").replace("p", ".")) for tag in tags])
    order = np.argsort(level)
    level = level[order]
    tone = np.array([values["tone_dbm_" + tags[k]] for k in order])
    im3 = tone + np.array([values["im3_dbc_" + tags[k]] for k in order])
    oip3 = values["oip3_dbm"]
    gain = np.median(tone[:3] - level[:3])
    line = np.linspace(level[0] - 2, oip3 - gain + 2, 50)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(level, tone, "o-", markersize=3, label="tone")
    axis.plot(level, im3, "s-", markersize=3, label="IM3, worse spur")
    axis.plot(line, line + gain, ":", color="tab:blue", linewidth=0.8)
    axis.plot(line, 3 * (line + gain) - 2 * oip3, ":", color="tab:orange", linewidth=0.8)
    axis.plot([oip3 - gain], [oip3], "k+", markersize=10)
    axis.annotate(f"OIP3 {oip3:.1f} dBm", (oip3 - gain, oip3), textcoords="offset points", xytext=(-90, 5))
    axis.set_ylim(min(im3.min(), -140) - 5, oip3 + 10)
    axis.set_xlabel("drive, as output power per tone without compression (dBm)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_title("Combiner alone at typ (extracted), bench combiner_sweep")
    axis.grid(True)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, out, run)


# ---------------------------------------------------------------------------
# Supply current by block, bench supply
# ---------------------------------------------------------------------------

BLOCKS = ("vco1", "vco2", "combiner", "mixer", "limiter", "bias", "chargepump", "pfd", "loopfilter")


def supply_current(run, out):
    values = figures(run / "command.log")
    missing = [block for block in BLOCKS if f"idd_{block}_ma" not in values]
    if missing:
        raise SystemExit(f"plots.py: {run / 'command.log'} gives no current for {', '.join(missing)}")
    current = [values[f"idd_{block}_ma"] for block in BLOCKS]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    bars = axis.barh(BLOCKS[::-1], current[::-1], color="tab:blue")
    for bar, value in zip(bars, current[::-1]):
        axis.annotate(f"{value:.3f}", (bar.get_width(), bar.get_y() + bar.get_height() / 2),
                      textcoords="offset points", xytext=(3, -3), fontsize=7)
    axis.set_xlim(0, max(current) * 1.2)
    axis.set_xlabel("supply current (mA)")
    axis.set_title(f"Supply current at typ, bench supply (total {values['idd_total_ma']:.2f} mA)")
    axis.grid(True, axis="x")
    figure.tight_layout()
    save(figure, out, run)


# ---------------------------------------------------------------------------
# Phase-noise estimate, bench noise
# ---------------------------------------------------------------------------

def phase_noise(run, out):
    path = run / "phase_noise.txt"
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    table = np.loadtxt(path)
    offset = table[:, 0]
    keep = offset <= 3e7
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(offset[keep], table[keep, 1], label="tone1 (VCO1 free-running)")
    axis.semilogx(offset[keep], table[keep, 2], label="tone2 (VCO2 in the loop)")
    axis.semilogx(offset[keep], table[keep, 3], ":", linewidth=0.8, label="VCO2 tank alone, open loop")
    axis.semilogx(offset[keep], table[keep, 4], "--", linewidth=0.8, label="VCO2 control node (filter, pump), open loop")
    axis.set_xlabel("offset from the tone (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase-noise estimate at typ from .noise, bench noise")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out, run)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

CURVES = {
    "lock":     ("pll", lock_curve, "lock_typ.png"),
    "spectrum": ("pll", spectrum_curve, "spectrum_typ.png"),
    "powerup":  ("powerup", powerup_curve, "powerup_typ.png"),
    "tuning":   ("tuning", tuning_curves, "tuning_curves.png"),
    "im3":      ("sweep", combiner_im3, "combiner_im3_typ.png"),
    "supply":   ("supply", supply_current, "supply_typ.png"),
    "noise":    ("noise", phase_noise, "phase_noise_typ.png"),
}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Datasheet curves from bench run folders.")
    for name in RUNS:
        parser.add_argument(f"--{name}", help=f"run folder, default {RUNS[name]}")
    parser.add_argument("curves", nargs="*", help=f"curves to draw ({', '.join(CURVES)}), default all")
    options = parser.parse_args()
    # a folder alone is a pll run, as in the first form of this script
    if len(options.curves) == 1 and pathlib.Path(options.curves[0]).is_dir():
        options.pll, options.curves = options.curves[0], ["lock", "spectrum"]
    unknown = [curve for curve in options.curves if curve not in CURVES]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}")
    for name in RUNS:
        if getattr(options, name):
            RUNS[name] = getattr(options, name)
    for curve in options.curves or CURVES:
        run, draw, png = CURVES[curve]
        folder = ROOT / RUNS[run]
        if not folder.is_dir():
            raise SystemExit(f"plots.py: run folder {folder} is missing")
        draw(folder, ROOT / "doc" / png)
        print(f"doc/{png} from {RUNS[run]}")
