import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import plot_review  # noqa: E402
from measure import MeasureError  # noqa: E402

T = plot_review.T


def write(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


def pulse(time, start, stop, high=1.8):
    return np.where((time >= start) & (time < stop), high, 0.0)


# EDGES
def test_edges_tell_rising_from_falling():
    time = np.arange(0, 10e-6, 1e-9)
    signal = pulse(time, 2e-6, 7e-6)
    rises = plot_review.edges(time, signal, rising=True)
    falls = plot_review.edges(time, signal, rising=False)
    assert rises == pytest.approx([2e-6], abs=2e-9)
    assert falls == pytest.approx([7e-6], abs=2e-9)


def test_edges_interpolate_a_slow_ramp_at_half_supply():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert plot_review.edges(time, signal, rising=True) == pytest.approx([1.5e-6])
    assert len(plot_review.edges(time, signal, rising=False)) == 0


# LEVELS
def test_level_at_reads_high_and_low():
    time = np.arange(0, 20 * T, T / 10)
    signal = pulse(time, 0, 10 * T)
    assert plot_review.level_at(time, signal, 5 * T) == "high"
    assert plot_review.level_at(time, signal, 15 * T) == "low"


def test_level_at_outside_the_waveform_fails():
    time = np.arange(0, 20 * T, T / 10)
    with pytest.raises(MeasureError):
        plot_review.level_at(time, np.zeros_like(time), 30 * T)


# THE RRL RELEASE READING
def test_rrl_release_reads_reset_levels_and_the_last_fall(tmp_path):
    time = np.arange(0, 500e-6, 20e-9)
    phi1 = pulse(time, 0, 300e-6)
    phi2 = 1.8 - phi1
    fill = pulse(time, 100e-6, 101e-6)
    bias_en = pulse(time, 98e-6, 101e-6)
    rrl_fast = pulse(time, 0, 366.2e-6)
    rrl_reset = pulse(time, 0, 10 * T)
    integrator = np.where(time < 380e-6, -80e-6, -50e-6)
    write(tmp_path / "residual_timing.txt", time, phi1, phi2, fill, bias_en, rrl_fast, rrl_reset, integrator)
    reset, fall, before, after = plot_review.rrl_release(tmp_path, plot=False)
    assert reset == {"phi1": "high", "phi2": "low", "fill": "low", "bias_en": "low",
                     "rrl_fast": "high", "rrl_reset": "high"}
    assert fall == pytest.approx(366.2e-6, abs=40e-9)
    assert before == pytest.approx((-80e-6, -80e-6))
    assert after == pytest.approx((-80e-6, -50e-6))


def test_rrl_release_without_a_fall_fails(tmp_path):
    time = np.arange(0, 100e-6, 20e-9)
    high = np.full_like(time, 1.8)
    write(tmp_path / "residual_timing.txt", time, *([high] * 7))
    with pytest.raises(MeasureError):
        plot_review.rrl_release(tmp_path, plot=False)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_review.vm_transition(tmp_path, plot=False)
