import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


# CHOP-FREQUENCY COMPONENT
def test_tone_rms_of_a_sine():
    time = np.arange(0, 200e-6, 10e-9)
    values = 30e-6 * np.sin(2 * math.pi * 20e3 * time + 0.7) + 5e-6
    assert measure.tone_rms(time, values, 20e3) == pytest.approx(30e-6 / math.sqrt(2), rel=1e-3)


def test_tone_rms_of_a_square_wave_is_its_fundamental():
    time = np.arange(0, 200e-6, 10e-9)
    values = 10e-6 * np.sign(np.sin(2 * math.pi * 20e3 * time + 0.1))
    expected = 4 / math.pi * 10e-6 / math.sqrt(2)
    assert measure.tone_rms(time, values, 20e3) == pytest.approx(expected, rel=5e-3)


def test_tone_rms_ignores_other_harmonics():
    time = np.arange(0, 200e-6, 10e-9)
    values = 50e-6 * np.sin(2 * math.pi * 40e3 * time) + 20e-6 * np.sin(2 * math.pi * 60e3 * time)
    assert measure.tone_rms(time, values, 20e3) < 1e-8


def test_residual_offset_keeps_its_magnitude_for_either_sign(tmp_path):
    time = np.arange(0, 600e-6, 10e-9)
    for sign in (1, -1):
        error = sign * 12e-6 + 3e-6 * np.sin(2 * math.pi * 20e3 * time)
        write(tmp_path / "residual_error.txt", time, error)
        figures = measure.residual(tmp_path)
        assert figures["offset_uv"] == pytest.approx(12, rel=1e-3)
        assert figures["ripple_uvrms"] == pytest.approx(3 / math.sqrt(2), rel=1e-2)


# BUFFER ERROR AND SUPPLY
def test_buffer_rms_and_supply(tmp_path):
    time = np.arange(0, 600e-6, 10e-9)
    error = 100e-6 * np.sin(2 * math.pi * 20e3 * time)
    supply = np.full_like(time, 37e-6)
    write(tmp_path / "buffer_out.txt", time, error, supply)
    figures = measure.buffer(tmp_path)
    assert figures["error_uvrms"] == pytest.approx(100 / math.sqrt(2), rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(37, rel=1e-6)


def test_buffer_window_excludes_the_start(tmp_path):
    time = np.arange(0, 600e-6, 10e-9)
    error = np.where(time < measure.WINDOW[0] - 1e-6, 1e-3, 0.0)
    write(tmp_path / "buffer_out.txt", time, error, np.full_like(time, 1e-6))
    assert measure.buffer(tmp_path)["error_uvrms"] < 1e-3


# GLITCH FIT
def tone_with_spikes(spikes):
    time = np.arange(0, 900e-6 + 5e-9, 10e-9)
    values = 0.6 + 0.2 * np.sin(2 * math.pi * 79e3 * time) + 1e-3 * np.sin(2 * math.pi * 158e3 * time + 0.3)
    for moment, height in spikes:
        values += height * np.exp(-(((time - moment) / 40e-9) ** 2))
    return time, values


def test_glitch_peak_of_one_spike():
    time, values = tone_with_spikes([(600e-6, 200e-6)])
    time, (values,) = measure.window(time, [values], *measure.GLITCH_WINDOW)
    assert measure.glitch_peak(time, values) == pytest.approx(200e-6, rel=0.02)


def test_glitch_peak_takes_the_larger_spike_in_either_order():
    for spikes in ([(500e-6, 100e-6), (700e-6, -300e-6)], [(500e-6, -300e-6), (700e-6, 100e-6)]):
        time, values = tone_with_spikes(spikes)
        time, (values,) = measure.window(time, [values], *measure.GLITCH_WINDOW)
        assert measure.glitch_peak(time, values) == pytest.approx(300e-6, rel=0.02)


def test_glitch_peak_ignores_spikes_before_the_window():
    time, values = tone_with_spikes([(100e-6, 5e-3), (650e-6, 50e-6)])
    time, (values,) = measure.window(time, [values], *measure.GLITCH_WINDOW)
    assert measure.glitch_peak(time, values) == pytest.approx(50e-6, rel=0.05)


def test_glitch_figures_and_the_order_of_off_and_on(tmp_path):
    time, out_off = tone_with_spikes([(600e-6, 1e-3)])
    _, out_on = tone_with_spikes([(600e-6, 100e-6)])
    write(tmp_path / "glitch_out.txt", time, out_off, out_on)
    figures = measure.glitch(tmp_path)
    assert figures["off_uv"] == pytest.approx(1000, rel=0.02)
    assert figures["on_uv"] == pytest.approx(100, rel=0.02)
    assert figures["improvement_db"] == pytest.approx(20, abs=0.3)
    write(tmp_path / "glitch_out.txt", time, out_on, out_off)
    assert measure.glitch(tmp_path)["improvement_db"] == pytest.approx(-20, abs=0.3)


def test_improvement_needs_positive_peaks():
    with pytest.raises(measure.MeasureError):
        measure.improvement_db(1e-3, 0.0)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.residual(tmp_path)


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_columns(CASES / "garbled_wrdata.txt", 1)


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(CASES / "garbled_wrdata.txt", 2)


def test_short_run_fails(tmp_path):
    time = np.arange(0, 300e-6, 10e-9)
    write(tmp_path / "residual_error.txt", time, np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="not the window"):
        measure.residual(tmp_path)


def test_command_line_reports_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "glitch"]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    assert measure.main(["measure.py", "nothing"]) == 2
