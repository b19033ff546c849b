import math
import shutil
import subprocess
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


# LOOP GAIN BY DOUBLE INJECTION
def two_pole(frequency, gain=1000, first=1e3, second=2e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def deck_loop(frequency):
    """True loop gain of tests/cases/pm_loop.sp: the two poles, then 5 kOhm into the 10 pF
    load and the 10 pF on inn in parallel."""
    load = 1 / (2j * math.pi * frequency * 20e-12)
    return two_pole(frequency) * load / (5e3 + load)


def margin_of(loop_function):
    """Unity crossing and phase margin by bisection on the loop function itself."""
    low, high = 1e3, 100e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_function(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(loop_function(low)))


def injection_runs(frequency, amplifier, inn_load, out_load):
    """What the voltage and the current run of the pm bench would write for an amplifier of
    open-circuit gain -amplifier behind out_load, with inn_load on inn."""
    inn_voltage = 1 / (1 + amplifier + out_load / inn_load)
    out_voltage = inn_voltage - 1
    node = 1 / (1 / inn_load + (1 + amplifier) / out_load)
    return out_voltage, inn_voltage, node * (1 + amplifier) / out_load


def write_complex(path, frequency, *signals):
    with open(path, "w") as handle:
        for index, point in enumerate(frequency):
            handle.write(" ".join(f"{point:.12e} {signal[index].real:.12e} {signal[index].imag:.12e}" for signal in signals) + "\n")


def write_controls(folder, name, levels):
    vdd = 1.8
    values = [vdd] + [vdd * level for level in levels]
    (folder / f"pm_{name}_controls.txt").write_text(" ".join(f"{vdd:.8e} {value:.8e}" for value in values) + "\n")


def controls_of(name):
    """phi1, phi2, fill, bias_en and rrl_fast as the pm bench holds them for a case."""
    phase_two = "_phi2" in name
    gm2 = name.startswith("gm2")
    return [not phase_two, phase_two, gm2, gm2, name.endswith("_fast")]


def write_pm_case(folder, name, frequency, loop_gain, inn_load_f=10e-12, output_ohm=5e3):
    write_controls(folder, name, controls_of(name))
    s = 2j * math.pi * frequency
    out_voltage, inn_voltage, current = injection_runs(frequency, loop_gain(frequency), 1 / (s * inn_load_f), output_ohm)
    write_complex(folder / f"pm_{name}_voltage.txt", frequency, out_voltage, inn_voltage)
    write_complex(folder / f"pm_{name}_current.txt", frequency, current)


FREQUENCY = np.logspace(3, 8, 251)


def test_double_injection_recovers_a_loaded_loop():
    s = 2j * math.pi * FREQUENCY
    amplifier = two_pole(FREQUENCY)
    inn_load = 1 / (s * 10e-12)
    out_voltage, inn_voltage, current = injection_runs(FREQUENCY, amplifier, inn_load, 5e3)
    loop = measure.double_injection(out_voltage, inn_voltage, current)
    expected = amplifier * inn_load / (inn_load + 5e3)
    assert np.allclose(loop, expected, rtol=1e-9)
    voltage_only = -out_voltage / inn_voltage
    assert not np.allclose(voltage_only, expected, rtol=0.1)


def test_unity_margin_of_the_deck_loop():
    f_unity, margin, peak = measure.unity_margin(FREQUENCY, deck_loop(FREQUENCY))
    expected_f, expected_margin = margin_of(lambda f: deck_loop(np.array(f)))
    assert f_unity == pytest.approx(expected_f, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert peak < -10


def test_unity_margin_sees_a_peak_past_the_crossing():
    s = 2j * math.pi * FREQUENCY
    resonance = 2 * math.pi * 10e6
    bump = resonance ** 2 / (s ** 2 + s * resonance / 100 + resonance ** 2)
    f_unity, margin, peak = measure.unity_margin(FREQUENCY, deck_loop(FREQUENCY) * bump)
    at_resonance = 20 * math.log10(abs(deck_loop(np.array(10e6))) * 100)
    assert peak == pytest.approx(at_resonance, abs=1)
    assert peak > measure.unity_margin(FREQUENCY, deck_loop(FREQUENCY))[2] + 5


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.unity_margin(FREQUENCY, -deck_loop(FREQUENCY))


def test_loop_that_never_crosses_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.unity_margin(FREQUENCY, 1e6 / (1 + 1j * FREQUENCY / 1e3))


def write_pm_folder(folder, margins):
    """Every case of the pm bench, as a two-pole loop whose second pole gives each case its
    own margin."""
    for holder in measure.PM_HOLDERS:
        for case in measure.PM_CASES:
            second = margins.get(f"{holder}_{case}", 2e6)
            write_pm_case(folder, f"{holder}_{case}", FREQUENCY, lambda f, p=second: two_pole(f, second=p))


def test_pm_takes_the_worse_phase_in_either_order(tmp_path):
    for worse in ("gm1_phi1", "gm1_phi2"):
        write_pm_folder(tmp_path, {worse: 1e6})
        figures = measure.pm(tmp_path)
        assert figures["pm_gm1_deg"] == pytest.approx(figures[f"pm_{worse}_deg"])
        other = "gm1_phi2" if worse == "gm1_phi1" else "gm1_phi1"
        assert figures[f"pm_{other}_deg"] > figures["pm_gm1_deg"] + 5
        assert figures["pm_gm2_deg"] == pytest.approx(figures[f"pm_{other}_deg"], abs=1e-6)


def test_pm_takes_the_fast_mode_into_the_worst(tmp_path):
    write_pm_folder(tmp_path, {"gm2_phi2_fast": 1e6})
    figures = measure.pm(tmp_path)
    assert figures["pm_gm2_deg"] == pytest.approx(figures["pm_gm2_phi2_fast_deg"])
    assert figures["pm_gm1_deg"] > figures["pm_gm2_deg"] + 5


def test_pm_with_swapped_voltages_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    path = tmp_path / "pm_gm1_phi1_voltage.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:1] + row[4:6] + row[3:4] + row[1:3]) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="series source"):
        measure.pm(tmp_path)


def test_pm_with_the_phase_not_changed_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    write_controls(tmp_path, "gm1_phi2", controls_of("gm1_phi1"))
    with pytest.raises(measure.MeasureError, match="phi1 is 1.8 V, not low"):
        measure.pm(tmp_path)


def test_pm_with_the_fast_mode_not_changed_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    write_controls(tmp_path, "gm2_phi1_fast", controls_of("gm2_phi1"))
    with pytest.raises(measure.MeasureError, match="rrl_fast is 0 V, not high"):
        measure.pm(tmp_path)


def test_pm_without_its_operating_point_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    (tmp_path / "pm_gm2_phi1_controls.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such operating point file"):
        measure.pm(tmp_path)


def test_pm_with_a_missing_run_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    (tmp_path / "pm_gm2_phi2_fast_current.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such AC file"):
        measure.pm(tmp_path)


def test_pm_with_a_garbled_run_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    path = tmp_path / "pm_gm1_phi2_current.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.pm(tmp_path)


def test_pm_with_runs_of_other_frequencies_fails(tmp_path):
    write_pm_folder(tmp_path, {})
    write_pm_case(tmp_path, "gm1_phi1", FREQUENCY * 1.01, two_pole)
    write_pm_case(tmp_path, "gm1_phi1_other", FREQUENCY, two_pole)
    (tmp_path / "pm_gm1_phi1_other_voltage.txt").replace(tmp_path / "pm_gm1_phi1_voltage.txt")
    with pytest.raises(measure.MeasureError, match="other frequencies"):
        measure.pm(tmp_path)


def test_ngspice_break_of_a_known_loop(tmp_path):
    shutil.copy(CASES / "pm_loop.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "pm_loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    frequency, (out_voltage, inn_voltage) = measure.read_complex(tmp_path / "loop_voltage.txt", 2)
    _, (current,) = measure.read_complex(tmp_path / "loop_current.txt", 1)
    f_unity, margin, _ = measure.unity_margin(frequency, measure.double_injection(out_voltage, inn_voltage, current))
    expected_f, expected_margin = margin_of(lambda f: deck_loop(np.array(f)))
    assert f_unity == pytest.approx(expected_f, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    _, voltage_only, _ = measure.unity_margin(frequency, -out_voltage / inn_voltage)
    assert voltage_only > expected_margin + 5
