import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import plot_datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402
from sweeps import SweepError  # noqa: E402

T = plot_datasheet.T
NOISE_DECK = """* run at tt, 1.8 V, 27 C
.include cells.spice
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
.control
noise v(out) Vinput lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum * 1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.param vdd=1.8
"""


def write(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


def run_folder(path):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.temp 27\n")
    (path / "cells.spice").write_text("* texfill_gm1, extracted by Magic\n* texfill_out\n")
    return path


# RUN FOLDERS
def test_corner_is_read_from_the_deck(tmp_path):
    assert plot_datasheet.corner_of(run_folder(tmp_path)) == "tt, 1.8 V, 27 C"
    assert plot_datasheet.kind_of(tmp_path) == "Gm1 extracted"


def test_a_folder_without_a_deck_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="not a run folder"):
        plot_datasheet.corner_of(tmp_path)


# GLITCH
def test_the_transition_of_the_largest_off_glitch_is_drawn(tmp_path):
    time = np.arange(0.35e-3, 0.9e-3 + 20e-9, 10e-9)
    tone = 0.6 + 0.016 * np.sin(2 * math.pi * 79e3 * time)
    off, on = tone.copy(), tone.copy()
    openings = plot_datasheet.sweeps.window_openings(0.4e-3 + 2 * T, 0.9e-3 - 6 * T)
    for number, opening in enumerate(openings):
        height = 20e-3 if number == 5 else 10e-3
        off[(time >= opening + T) & (time < opening + 1.5 * T)] += height
        on[(time >= opening + T) & (time < opening + 1.5 * T)] += 1e-3
    write(run_folder(tmp_path) / "glitch_out.txt", time, off, on)
    opening, x, off_trace, on_trace = plot_datasheet.transition_traces(tmp_path)
    assert opening == pytest.approx(openings[5])
    assert x[0] == pytest.approx(-2, abs=0.05) and x[-1] == pytest.approx(6, abs=0.05)
    assert off_trace.max() == pytest.approx(20e-3, rel=0.1)
    assert on_trace.max() == pytest.approx(1e-3, rel=0.3)


def test_missing_glitch_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="glitch_out.txt"):
        plot_datasheet.transition_traces(run_folder(tmp_path))


# NOISE
def test_noise_deck_swaps_the_single_point_for_a_sweep(tmp_path):
    (tmp_path / "run.sp").write_text(NOISE_DECK)
    text = plot_datasheet.noise_deck(tmp_path).read_text()
    assert "noise v(out) Vinput dec 20 10 10meg" in text and "lin 1 100k" not in text
    assert text.startswith("* run at tt") and text.rstrip().endswith(".param vdd=1.8")


def test_noise_deck_without_the_analysis_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.control\ntran 1n 1u\n.endc\n")
    with pytest.raises(plot_datasheet.PlotError, match="noise analysis"):
        plot_datasheet.noise_deck(tmp_path)


def noise_run(folder, printed):
    frequency = np.logspace(1, 7, 121)
    density = 40e-9 * np.sqrt(1 + 20e3 / frequency)
    write(folder / plot_datasheet.NOISE_FILE, frequency, density)
    (folder / "run.log").write_text(f"No. of Data Rows : 1\nvn_100k_nv = {printed}\n")


def test_noise_sweep_agrees_with_the_bench(tmp_path):
    noise_run(tmp_path, 40e-9 * math.sqrt(1.2) * 1e9)
    frequency, density, at_100k = plot_datasheet.read_noise(tmp_path)
    assert at_100k == pytest.approx(43.82, rel=1e-3)
    assert density[0] > 10 * density[-1]


def test_noise_sweep_that_disagrees_with_the_bench_fails(tmp_path):
    noise_run(tmp_path, 2 * 40e-9 * math.sqrt(1.2) * 1e9)
    with pytest.raises(plot_datasheet.PlotError, match="100 kHz"):
        plot_datasheet.read_noise(tmp_path)


def test_noise_without_the_bench_figure_fails(tmp_path):
    noise_run(tmp_path, 40)
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(plot_datasheet.PlotError, match="vn_100k_nv"):
        plot_datasheet.read_noise(tmp_path)


# SPECTRUM
def test_missing_spectra_are_skipped_with_a_reason(tmp_path):
    picture, reason = plot_datasheet.plot_spectrum(None, tmp_path)
    assert picture is None and "not built" in reason


def test_a_garbled_spectrum_fails(tmp_path):
    for fill in ("off", "on"):
        (tmp_path / f"spectrum_{fill}_79000.csv").write_text("frequency_hz,level_dbc\n0,-100\n20,loud\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with pytest.raises(SweepError):
        plot_datasheet.plot_spectrum(plt, tmp_path)


# MISMATCH SET
def test_a_set_without_a_finished_sample_fails(tmp_path):
    folder = run_folder(tmp_path / "tt_sample_1")
    (folder / "run.log").write_text("Error: Timestep too small\n")
    with pytest.raises(plot_datasheet.PlotError, match="no sample finished"):
        plot_datasheet.plot_mismatch(None, tmp_path)


def test_command_line_names_the_missing_folder(tmp_path, capsys):
    missing = tmp_path / "nothing"
    code = plot_datasheet.main(["plots", "--glitch", str(missing), "--residual", str(missing), "--noise", str(missing),
                                "--spectra", str(missing)])
    assert code == 1
    assert str(missing) in capsys.readouterr().err
