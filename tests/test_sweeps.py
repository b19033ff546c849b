import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402

T = sweeps.T
CASES = ROOT / "tests" / "cases"


def write(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


def openings(time):
    return [opening for opening in sweeps.window_openings(time[0], time[-1])]


def make_run(folder, figures=None, run_log="", extracted=True):
    folder.mkdir(parents=True)
    gm1 = "* texfill_gm1, extracted by Magic" if extracted else "* texfill_gm1"
    (folder / "cells.spice").write_text(f"* The cells of bench residual\n{gm1}\n.subckt texfill_gm1 a b\n.ends\n* texfill_rrl\n")
    (folder / "run.log").write_text(run_log)
    if figures is not None:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


# RUN RECORDS
def test_info_round_trip(tmp_path):
    path = tmp_path / "glitch.info"
    sweeps.write_info(path, {"command": "signoff sim a b", "commit": "8a2a53f", "start": "2026-12-23T08:50:36Z"})
    sweeps.write_info(path, {"end": "2026-12-23T10:50:00Z", "exit": 1}, mode="a")
    info = sweeps.read_info(path)
    assert info["command"] == "signoff sim a b" and info["exit"] == "1"
    assert "ended 2026-12-23T10:50:00Z, exit code 1" in sweeps.describe(info)


def test_info_without_an_end_says_so(tmp_path):
    path = tmp_path / "glitch.info"
    sweeps.write_info(path, {"command": "c", "commit": "8a2a53f", "start": "s"})
    assert "no end recorded" in sweeps.describe(sweeps.read_info(path))


@pytest.mark.parametrize("text", ["command: c\ncommit: x\n", "command: c\nthis line is garbled\nstart: s\ncommit: x\n"])
def test_incomplete_or_garbled_info_fails(tmp_path, text):
    path = tmp_path / "item.info"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_info(path)


def test_missing_info_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="no run record"):
        sweeps.read_info(tmp_path / "residual.info")


# LIMITS
def test_limits_are_read_with_their_direction(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nmax = 50\nunit = "uV"\n\n[[spec]]\nname = "b"\nmin = 14\nunit = "dB"\n')
    assert sweeps.limit("a", path) == ("max", 50.0, "uV")
    assert sweeps.limit("b", path) == ("min", 14.0, "dB")
    with pytest.raises(sweeps.SweepError):
        sweeps.limit("c", path)


def test_the_locked_rows_of_the_sets_exist():
    assert sweeps.limit("offset_mismatch")[0] == "max"
    assert sweeps.limit("glitch_improvement")[0] == "min"


# RUN FOLDERS
def test_netlist_kind_tells_extracted_from_schematic(tmp_path):
    make_run(tmp_path / "run")
    kinds = sweeps.netlist_kind(tmp_path / "run")
    assert kinds == {"texfill_gm1": "extracted", "texfill_rrl": "schematic"}
    assert sweeps.kind_words(kinds) == "texfill_gm1 extracted (Magic); texfill_rrl schematic"


def test_netlist_kind_without_cells_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="cells.spice"):
        sweeps.netlist_kind(tmp_path)


def test_read_run_takes_the_figures(tmp_path):
    make_run(tmp_path / "tt_sample_3", {"offset_uv": 12.5, "ripple_uvrms": 3.25})
    run = sweeps.read_run(tmp_path / "tt_sample_3", ["offset_uv", "ripple_uvrms"])
    assert run["figures"] == {"offset_uv": 12.5, "ripple_uvrms": 3.25} and run["fault"] is None


def test_a_crashed_run_gives_its_reason(tmp_path):
    make_run(tmp_path / "tt_sample_2", run_log="Note: starting\nError: Timestep too small\n")
    run = sweeps.read_run(tmp_path / "tt_sample_2", ["offset_uv"])
    assert run["figures"] is None and "Timestep too small" in run["fault"]


def test_a_garbled_figure_fails(tmp_path):
    make_run(tmp_path / "tt_sample_1")
    (tmp_path / "tt_sample_1" / "post.log").write_text("offset_uv = 1.2.3\n")
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.read_run(tmp_path / "tt_sample_1", ["offset_uv"])


def test_a_missing_figure_fails(tmp_path):
    make_run(tmp_path / "tt_sample_1", {"offset_uv": 4.0})
    with pytest.raises(sweeps.SweepError, match="ripple_uvrms"):
        sweeps.read_run(tmp_path / "tt_sample_1", ["offset_uv", "ripple_uvrms"])


# STATISTICS
@pytest.mark.parametrize("values", [[3.0, 9.0, 6.0], [9.0, 6.0, 3.0]])
def test_worst_of_a_maximum_is_the_largest(values):
    worst, average, sigma = sweeps.statistics_of(values, "max")
    assert worst == 9.0 and average == pytest.approx(6.0) and sigma == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[21.0, 15.0, 18.0], [15.0, 21.0, 18.0]])
def test_worst_of_a_minimum_is_the_smallest(values):
    assert sweeps.statistics_of(values, "min")[0] == 15.0


def test_statistics_of_nothing_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.statistics_of([], "max")


def test_set_report_names_the_failing_and_crashed_samples(tmp_path):
    folder = tmp_path / "residual"
    make_run(folder / "tt", {"offset_uv": 1.0, "ripple_uvrms": 0.5})
    make_run(folder / "tt_sample_1", {"offset_uv": 20.0, "ripple_uvrms": 5.0})
    make_run(folder / "tt_sample_2", {"offset_uv": 70.0, "ripple_uvrms": 4.0})
    make_run(folder / "tt_sample_3", run_log="Error: no such vector\n")
    info = {"command": "signoff sim x", "commit": "8a2a53f", "start": "s", "end": "e", "exit": "1"}
    looked = []
    body, complete = sweeps.set_report("Set", info, folder, ["offset_uv", "ripple_uvrms"],
                                       {"offset_uv": "offset_mismatch", "ripple_uvrms": "ripple_mismatch"},
                                       lambda run: looked.append(run.name) or {}, lambda reading: "seen.", plot=False)
    assert not complete
    assert looked == ["tt_sample_2"]
    assert "no, samples 2 fail" in body and "2 of 3" in body
    assert "no such vector" in body and "1 of 3 samples left no figures" in body


# WAVEFORM READINGS
def test_window_openings_follow_the_generator():
    assert sweeps.window_openings(0, 200 * T) == pytest.approx([73.5 * T, 137.5 * T])


def test_residual_look_finds_the_steps_in_the_windows(tmp_path):
    time = np.arange(0, 600e-6, 20e-9)
    error = np.full_like(time, 20e-6)
    for opening in openings(time):
        error[(time > opening) & (time < opening + 2 * T)] = 1e-3
        error[(time > opening - 20 * T) & (time < opening - 19 * T)] = -100e-6
    write(tmp_path / "residual_error.txt", time, error)
    look = sweeps.residual_look(tmp_path)
    assert look["high_uv"] == pytest.approx(1000) and look["low_uv"] == pytest.approx(-100)
    assert look["near_windows_uv"] == pytest.approx(1000 - look["mean_uv"], rel=1e-3)
    assert look["elsewhere_uv"] == pytest.approx(100 + look["mean_uv"], rel=1e-3)
    assert look["mean_uv"] == pytest.approx(20 + 980 * 2 / 64 - 120 / 64, rel=0.02)


def test_glitch_look_tells_off_from_on_and_finds_the_time(tmp_path):
    time = np.arange(0.35e-3, 0.9e-3 + 20e-9, 10e-9)
    tone = 0.6 + 0.016 * np.sin(2 * math.pi * 79e3 * time)
    off, on = tone.copy(), tone.copy()
    for opening in openings(time):
        off[(time >= opening + 0.5 * T) & (time < opening + 1.0 * T)] += 10e-3
        on[(time >= opening + 1.5 * T) & (time < opening + 2.0 * T)] -= 1e-3
    write(tmp_path / "glitch_out.txt", time, off, on)
    look = sweeps.glitch_look(tmp_path)
    assert look["off_peak_uv"] == pytest.approx(10e3, rel=0.05)
    assert look["on_peak_uv"] == pytest.approx(-1e3, rel=0.05)
    assert 0.5 <= look["off_from_window_t"] < 1.0
    assert 1.5 <= look["on_from_window_t"] < 2.0


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        sweeps.residual_look(CASES / "sweeps_garbled_run")


# THE RECORD
def test_a_section_is_added_then_replaced_alone():
    text = sweeps.HEADER
    text = sweeps.replace_section(text, "residual", "## Residual\n\nfirst")
    text = sweeps.replace_section(text, "glitch", "## Glitch\n\nkept")
    text = sweeps.replace_section(text, "residual", "## Residual\n\nsecond")
    assert "second" in text and "first" not in text and "kept" in text
    assert text.index("Residual") < text.index("Glitch")


def test_broken_markers_fail():
    text = sweeps.HEADER + "\n<!-- sweeps: glitch -->\n## Glitch\n"
    with pytest.raises(sweeps.SweepError, match="glitch"):
        sweeps.replace_section(text, "glitch", "## Glitch")


def test_a_record_that_is_not_generated_is_left_alone(tmp_path):
    path = tmp_path / "sweeps.md"
    path.write_text("# Notes of our own\n")
    with pytest.raises(sweeps.SweepError, match="title"):
        sweeps.record("glitch", "## Glitch", path)


# COMMON-MODE SWEEP
def test_cm_log_is_read(tmp_path):
    path = tmp_path / "run.log"
    summary = "".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(sweeps.CM_SUMMARY))
    path.write_text("cm 0.4 gm1 gm_us 41.2 ptail_ua 0.1 ptail_room_mv 300 ntail_ua 3.9 ntail_room_mv 120\n"
                    "cm 0.8 gm1 gm_us 44.0 ptail_ua 3.9 ptail_room_mv 36 ntail_ua 0.0 ntail_room_mv 0\n" + summary)
    points, figures = sweeps.read_cm_log(path)
    assert points[(0.4, "gm1")]["ntail_room_mv"] == 120 and points[(0.8, "gm1")]["ptail_room_mv"] == 36
    assert figures["gm1_min_us"] == 1.5 and figures["gm3_room_min_mv"] == 9.5


def test_cm_log_without_its_summary_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cm 0.4 gm1 gm_us 41.2\n")
    with pytest.raises(sweeps.SweepError, match="did not finish"):
        sweeps.read_cm_log(path)


def test_cm_log_with_a_garbled_point_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cm 0.4 gm1 gm_us forty\n")
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.read_cm_log(path)


# MODEL SPECTRA
def test_spectrum_levels_are_read_at_the_right_bins(tmp_path):
    frequency = np.arange(0, 200e3, 20.0)
    level = np.full_like(frequency, -140.0)
    level[frequency == 1e3] = -85.0
    level[frequency == 39e3] = -70.0
    path = tmp_path / "spectrum.csv"
    path.write_text("frequency_hz,level_dbc\n" + "".join(f"{f:g},{v:g}\n" for f, v in zip(frequency, level)))
    frequency, level = sweeps.read_spectrum(path)
    assert sweeps.level_at(frequency, level, abs(4 * 20e3 - 79e3)) == (-85.0, 1e3)
    assert sweeps.level_at(frequency, level, abs(2 * 20e3 - 79e3)) == (-70.0, 39e3)
    with pytest.raises(sweeps.SweepError):
        sweeps.level_at(frequency, level, 500e3)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("frequency_hz,level_dbc\n" + "".join(f"{f},-100\n" for f in range(20)) + "20,minus\n")
    with pytest.raises(sweeps.SweepError, match=":22:"):
        sweeps.read_spectrum(path)


def test_printed_tone_is_found_and_its_absence_fails():
    assert sweeps.printed_tone("tone_2fch_fin_dbc = -71.0\ntone_4fch_fin_dbc = -86.25\n") == -86.25
    assert sweeps.printed_tone("tone_4fch_fin_dbc = -86.25\ntone_2fch_fin_dbc = -71.0\n", "tone_2fch_fin_dbc") == -71.0
    with pytest.raises(sweeps.SweepError):
        sweeps.printed_tone("tone_2fch_fin_dbc = -71.0\ntone_4fch_fin_dbc = nan\n")


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(sweeps.SweepError, match="model_params.json"):
        sweeps.find_params(tmp_path)


def test_cm_log_with_ngspice_errors_fails_with_the_first(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Error: no such device or model name m.xgm1.xmpa1\ncm 0.4 gm1 gm_us  ptail_ua \n")
    with pytest.raises(sweeps.SweepError, match="no such device"):
        sweeps.read_cm_log(path)
