"""Plots of doc/datasheet.md, drawn from run folders into doc/img/datasheet_*.png."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import sweeps  # noqa: E402
from measure import CLOCK_PERIOD as T, MeasureError  # noqa: E402
from sweeps import SweepError  # noqa: E402

OUT = ROOT / "doc" / "img"
SIZE = (8, 4.5)  # inches at 100 dpi, 800 x 450 px
DPI = 100
CHOP_FREQUENCY = 20e3

# Above about 1 MHz the buffer's loop gain is gone and the input-referred density means little, so the plot stops there.
NOISE_TOP = 1e6
NOISE_DECK = "noise_density.sp"
NOISE_FILE = "noise_density.txt"
NOISE_ANALYSIS = """.control
noise v(out) Vinput dec 20 10 10meg
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
"""


class PlotError(Exception):
    pass


def corner_of(folder):
    """The corner line that signoff writes at the top of a run's deck, e.g. 'tt, 1.8 V, 27 C'."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: missing, so {folder} is not a run folder")
    found = re.match(r"\* run at (.+)", deck.read_text().split("\n", 1)[0])
    if not found:
        raise PlotError(f"{deck}: the first line names no corner")
    return found[1].strip()


def kind_of(folder):
    kinds = sweeps.netlist_kind(folder)
    return "Gm1 extracted" if kinds.get("texfill_gm1") == "extracted" else "schematic"


def figure_and_axes(plt):
    figure, axes = plt.subplots(figsize=SIZE)
    return figure, axes


def save(figure, name):
    OUT.mkdir(exist_ok=True)
    path = OUT / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    return path


# GLITCH
def transition_traces(folder):
    """Off and on outputs less the tone's fit, from 2 T before to 6 T after the window holding the off peak."""
    time, outputs = measure.window(*measure.read_columns(Path(folder) / "glitch_out.txt", 2), *measure.GLITCH_WINDOW)
    off, on = (measure.glitch_residue(time, values) for values in outputs)
    openings = np.array(sweeps.window_openings(time[0] + 2 * T, time[-1] - 6 * T))
    if len(openings) == 0:
        raise PlotError(f"{folder}: no whole chop transition in the glitch window")
    peak = time[int(np.argmax(np.abs(off)))]
    opening = openings[np.argmin(np.abs(openings - peak))]
    near = (time >= opening - 2 * T) & (time <= opening + 6 * T)
    return opening, (time[near] - opening) / T, off[near], on[near]


def plot_glitch(plt, folder):
    opening, x, off, on = transition_traces(folder)
    figure, axes = figure_and_axes(plt)
    axes.plot(x, off * 1e3, label=f"fill-in off, {np.max(np.abs(off)) * 1e3:.2f} mV at most here")
    axes.plot(x, on * 1e3, label=f"fill-in on, {np.max(np.abs(on)) * 1e3:.2f} mV at most here")
    for edge, name in ((0, "fill rises"), (0.5, "break"), (1, "make"), (2, "fill falls")):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
        axes.text(edge, axes.get_ylim()[1], name, fontsize=7, rotation=90, va="top", ha="right")
    axes.set_xlabel("time from the window opening, T = 390.625 ns")
    axes.set_ylabel("out less the fit of the tone, mV")
    axes.set_title(f"Output at the chop transition at {opening * 1e6:.1f} us, 79 kHz 0.2 V peak tone "
                   f"(glitch bench, {corner_of(folder)}, {kind_of(folder)})", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    return save(figure, "datasheet_glitch.png")


# MODEL SPECTRUM
def spectrum_files(folder, fin=79e3):
    return {fill: Path(folder) / f"spectrum_{fill}_{fin:g}.csv" for fill in ("off", "on")}


def plot_spectrum(plt, folder, fin=79e3):
    """The model's spectra near 4FCH-Fin, or None with the reason when they do not exist yet."""
    files = spectrum_files(folder, fin)
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        return None, f"no model spectrum ({', '.join(missing)}); the model is not built yet"
    target = abs(4 * CHOP_FREQUENCY - fin)
    figure, axes = figure_and_axes(plt)
    for fill, path in files.items():
        frequency, level = sweeps.read_spectrum(path)
        near = (frequency > target - 2e3) & (frequency < target + 2e3)
        if not near.any():
            raise PlotError(f"{path}: no bins within 2 kHz of {target:g} Hz")
        tone, _ = sweeps.level_at(frequency, level, target)
        axes.plot(frequency[near] / 1e3, level[near], label=f"fill-in {fill}, {tone:.1f} dBc at 4FCH-Fin")
    axes.set_xlabel("frequency, kHz")
    axes.set_ylabel("level, dBc")
    axes.set_title(f"Model spectrum near 4FCH-Fin = {target / 1e3:g} kHz, {fin / 1e3:g} kHz tone (model, {folder})", fontsize=9)
    axes.legend(fontsize=8)
    return save(figure, "datasheet_spectrum.png"), None


# NOISE
def noise_deck(folder):
    """Write the noise run's deck again with a sweep over frequency in place of its single point."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: missing; run the noise bench first")
    text = deck.read_text()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if not found or "noise v(out) Vinput" not in found[0]:
        raise PlotError(f"{deck}: no .control block with the noise analysis of the noise bench")
    path = folder / NOISE_DECK
    path.write_text(text[:found.start()] + NOISE_ANALYSIS + text[found.end():])
    return path


def run_noise(folder):
    folder = Path(folder).resolve()
    deck = noise_deck(folder)
    settings = folder.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        raise PlotError(f"{settings}/.spiceinit: missing, so ngspice would run without the run's settings")
    (folder / NOISE_FILE).unlink(missing_ok=True)
    log = folder / "noise_density.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(settings)})
    if done.returncode != 0 or not (folder / NOISE_FILE).is_file():
        raise PlotError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    print(f"plot_datasheet.py: {folder / NOISE_FILE} written")


def read_noise(folder):
    """Frequency and input-referred density (V/rtHz) of the sweep, checked against the bench's own 100 kHz point."""
    frequency, (density,) = measure.read_columns(Path(folder) / NOISE_FILE, 1)
    log = Path(folder) / "run.log"
    point = sweeps.figures_of(log.read_text(errors="replace"), ["vn_100k_nv"], log) if log.is_file() else {}
    if "vn_100k_nv" not in point:
        raise PlotError(f"{log}: no vn_100k_nv, so the sweep cannot be checked against the bench")
    swept = np.exp(np.interp(math.log(100e3), np.log(frequency), np.log(density))) * 1e9
    if abs(swept / point["vn_100k_nv"] - 1) > 0.02:
        raise PlotError(f"the sweep gives {swept:.2f} nV/rtHz at 100 kHz where the bench printed {point['vn_100k_nv']:.2f}")
    return frequency, density, point["vn_100k_nv"]


def plot_noise(plt, folder):
    frequency, density, at_100k = read_noise(folder)
    shown = frequency <= NOISE_TOP
    figure, axes = figure_and_axes(plt)
    axes.loglog(frequency[shown], density[shown] * 1e9)
    axes.plot([100e3], [at_100k], "o", label=f"{at_100k:.1f} nV/rtHz at 100 kHz")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, nV/rtHz")
    axes.set_title(f"Input-referred noise, choppers held, estimate from .noise (noise bench, {corner_of(folder)}, "
                   f"{kind_of(folder)})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, "datasheet_noise.png")


# MISMATCH SET
def plot_mismatch(plt, folder):
    nominal, samples = sweeps.read_set(folder, ["offset_uv", "ripple_uvrms"])
    finished = {number: run["figures"] for number, run in samples.items() if run["figures"]}
    if not finished:
        raise PlotError(f"{folder}: no sample finished")
    some_run = Path(folder) / f"tt_sample_{next(iter(finished))}"
    numbers = np.array(list(finished))
    figure, axes = figure_and_axes(plt)
    limits = {}
    for shift, (name, row, label) in zip((-0.2, 0.2), (("offset_uv", "offset_mismatch", "offset, uV"),
                                                       ("ripple_uvrms", "ripple_mismatch", "ripple at FCH, uVrms"))):
        values = np.array([figures[name] for figures in finished.values()])
        axes.bar(numbers + shift, values, width=0.4, label=label)
        bound, level, unit = sweeps.limit(row)
        limits.setdefault(level, []).append(f"{row} {level:g} {unit}")
    for level, words in limits.items():
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
        axes.text(numbers.max() + 0.6, level, "limits " + ", ".join(words) + "  ", fontsize=7, va="bottom", ha="right")
    crashed = [number for number in samples if number not in finished]
    axes.set_xticks(list(samples))
    axes.set_xlabel("sample" + (f" (samples {', '.join(map(str, crashed))} left no figures)" if crashed else ""))
    axes.set_ylabel("uV, uVrms")
    axes.set_title(f"Residual offset and ripple of {len(finished)} fixed-seed samples "
                   f"(residual bench, {corner_of(some_run)}, {kind_of(some_run)})", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    return save(figure, "datasheet_mismatch.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    density = commands.add_parser("noise-density", help="sweep the noise bench's deck over frequency in its run folder")
    density.add_argument("noise", type=Path)
    plots = commands.add_parser("plots", help="draw the datasheet's plots")
    plots.add_argument("--glitch", type=Path, required=True, help="a glitch run folder (glitch_out.txt)")
    plots.add_argument("--residual", type=Path, required=True, help="the folder of a residual mismatch set")
    plots.add_argument("--noise", type=Path, required=True, help="a noise run folder after noise-density")
    plots.add_argument("--spectra", type=Path, required=True, help="the spectra item's folder of model spectra")
    args = parser.parse_args(argv)

    try:
        if args.command == "noise-density":
            run_noise(args.noise)
            return 0
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        made = [plot_glitch(plt, args.glitch), plot_noise(plt, args.noise), plot_mismatch(plt, args.residual)]
        spectrum, reason = plot_spectrum(plt, args.spectra)
        if spectrum:
            made.append(spectrum)
        else:
            print(f"plot_datasheet.py: spectrum plot skipped: {reason}")
    except (PlotError, SweepError, MeasureError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"plot_datasheet.py: {path.relative_to(ROOT)} written ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
