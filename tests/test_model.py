import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import texfill_model as model  # noqa: E402
import transitions  # noqa: E402
from blocks import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases"
GM1 = -40e-6
CC = 6e-12
SAMPLES = (transitions.SPAN[1] - transitions.SPAN[0]) * transitions.STEPS
FIRST = -transitions.SPAN[0] * transitions.STEPS  # sample of the window opening in a shape


def single_pole_params():
    """A loop with one pole at gm1/(2 pi Cc), with no transition effect at all."""
    zero = np.zeros((3, 2, SAMPLES)).tolist()
    return {
        "corner": "test",
        "gm1": GM1,
        "eps_nominal": 0.0,
        "eps_worst": 0.0,
        "vos1": 0.0,
        "vos2": 0.0,
        "f_u": 1e-3,
        "rrl_loop_dc": 1e3,
        "noise_nv": 40.0,
        "output": {"rz": 1.0, "cc": CC, "c_vm": 1e-15, "c_out": 0.0, "gm_out": 1.0, "g_out": 0.0},
        "transition": {"levels": [0.4, 0.6, 0.8], "shapes": {name: zero for name in transitions.SHAPES}},
        "gm1_curve": linear_curve(),
    }


def linear_curve(gain=1.0):
    """A Gm1 large-signal curve of `gain` times its small-signal gm at every Vd and level."""
    grid = np.linspace(-0.3, 0.3, 61)
    return {"levels": [0.4, 0.6, 0.8], "vd": grid.tolist(), "effective_vd": [(gain * grid).tolist()] * 3}


def set_shape(params, name, values):
    params["transition"]["shapes"][name] = np.broadcast_to(values, (3, 2, SAMPLES)).tolist()


def pulse(charge, start_clock=0.0, width_clocks=1 / transitions.STEPS):
    """A rectangular current pulse of the given charge in a transition shape."""
    shape = np.zeros(SAMPLES)
    first = FIRST + int(round(start_clock * transitions.STEPS))
    count = max(1, int(round(width_clocks * transitions.STEPS)))
    shape[first:first + count] = charge / (count * transitions.STEP)
    return shape


# KNOWN ANSWERS
def test_fixed_charge_each_transition_shifts_out_by_charge_rate_over_gm1():
    # 50 fC into vm at each of 40 000 transitions a second is 2 nA, which the loop nulls with
    # gm1 (out - in) = 2 nA: out sits 50 uV below the input for a negative gm1.
    params = single_pole_params()
    set_shape(params, "gm1_off_level", pulse(50e-15))
    record, errors, total, _ = model.evaluate(params, fill=False)
    expected = 50e-15 * 2 * model.CHOP_FREQUENCY / GM1
    assert np.mean(total) == pytest.approx(expected, rel=0.01)
    assert expected < 0


def test_charge_in_proportion_to_vd_gives_the_aliased_tone_by_hand():
    # Q = k Vd at each transition samples the 79 kHz Vd at 40 kHz, so a 1 kHz alias of the same
    # amplitude carries k 2 FCH |Vd| of current, and out moves by that over |gm1|.
    # The charge lands after the make, where the model holds the Vd of the make.
    params = single_pole_params()
    per_volt = 1e-12
    set_shape(params, "gm1_off_vd", pulse(per_volt, start_clock=2.0))
    amplitude, shares = model.imd(params, fill=False)
    ratio = model.TONE / (-GM1 / (2 * math.pi * CC))
    vd = model.AMPLITUDE * ratio / math.sqrt(1 + ratio ** 2)
    expected = per_volt * 2 * model.CHOP_FREQUENCY * vd / -GM1
    assert amplitude == pytest.approx(expected, rel=0.02)
    assert shares["spike_vd"] == pytest.approx(expected, rel=0.02)
    assert model.dbc(amplitude) == pytest.approx(20 * math.log10(expected / 0.2), abs=0.2)


def test_dead_time_tone_falls_with_fill_in():
    # Gm1 gives no current in the dead time (a departure of -gm1 Vd from T/2 to T), the window
    # hands vm to Gm2 with a 1 % larger gm. Out stands still in the dead time while the input
    # moves, so the lost charge is gm1 (Vd T/2 + dVin/dt (T/2)^2 / 2). Vd is dVin/dt over the
    # loop's unity-gain frequency, so the second part adds wu T/4 to the first.
    params = single_pole_params()
    dead = np.zeros(SAMPLES)
    dead[FIRST + transitions.STEPS // 2:FIRST + transitions.STEPS] = -GM1
    set_shape(params, "gm1_off_vd", dead)
    off, _ = model.imd(params, fill=False, eps=0.01)
    on, shares = model.imd(params, fill=True, eps=0.01)
    assert on < off / 10
    assert shares["eps"] > 0
    dead_time = transitions.CLOCK_PERIOD / 2
    ratio = model.TONE / (-GM1 / (2 * math.pi * CC))
    vd = model.AMPLITUDE * ratio / math.sqrt(1 + ratio ** 2)
    unity = -GM1 / CC
    assert off == pytest.approx(dead_time * 2 * model.CHOP_FREQUENCY * vd * (1 + unity * dead_time / 2), rel=0.05)


class FrozenLoop:
    """A loop whose out never moves, so that Gm1's extra current can be read open loop."""

    def step_matrices(self, step):
        return np.zeros((3, 3)), np.zeros(3)


def test_gm1_gives_nothing_in_the_dead_time_and_holds_the_make_vd_after_it():
    samples = 400
    record = SimpleNamespace(samples=samples)
    params = {"gm1": GM1, "gm1_curve": linear_curve()}
    vd = 1e-4 * np.arange(samples)  # a ramp of 0.1 mV a sample
    opening, make = 100, 150
    shape = np.zeros(samples)
    shape[120:150] = -GM1  # dead time
    shape[150:200] = -GM1 / 2  # settling
    held = np.zeros(samples, dtype=bool)
    held[151:260] = True
    moment = np.zeros(samples, dtype=bool)
    moment[make] = True
    departure = shape * vd[opening]
    extra = model.large_signal_current(params, FrozenLoop(), record, vd, np.full(samples, 0.6), (shape, held, moment), departure)
    total = GM1 * vd + departure + extra
    assert np.allclose(total[120:150], 0.0, atol=1e-15)
    assert total[170] == pytest.approx(GM1 * vd[170] - GM1 / 2 * vd[make], rel=1e-9)
    assert extra[170] == pytest.approx(-GM1 / 2 * (vd[make] - vd[opening]), rel=1e-9)
    assert np.allclose(extra[:120], 0.0, atol=1e-15)


def test_compressed_gm1_draws_half_the_current_open_loop():
    samples = 50
    record = SimpleNamespace(samples=samples)
    params = {"gm1": GM1, "gm1_curve": linear_curve(0.5)}
    vd = np.linspace(-0.02, 0.03, samples)
    none = (np.zeros(samples), np.zeros(samples, dtype=bool), np.zeros(samples, dtype=bool))
    extra = model.large_signal_current(params, FrozenLoop(), record, vd, np.full(samples, 0.6), none, np.zeros(samples))
    assert np.allclose(extra, -0.5 * GM1 * vd, rtol=1e-9, atol=1e-15)
    assert extra[-1] > 0  # less pull-down than gm1 gives, for a negative gm1


def test_half_gm1_curve_gives_the_loop_of_half_gm1_at_the_tone():
    # With fill-in on and no transition effect, a curve of half the slope is a loop of gm1/2.
    params = single_pole_params()
    params["gm1_curve"] = linear_curve(0.5)
    record, errors, _, _ = model.evaluate(params, fill=True, eps=0.0)
    full = model.Loop(params).transfer([model.TONE])[0, 0]
    params["gm1"] = GM1 / 2
    half = model.Loop(params).transfer([model.TONE])[0, 0]
    phasor = model.tone_phasor(record, errors["gm1_large_signal"], model.TONE)
    expected = -1j * model.AMPLITUDE * (half - full)  # a sine input, so out is imag(gain e^jwt)
    assert abs(phasor - expected) < 0.03 * abs(expected)
    assert abs(expected) > 1e-3


def test_large_signal_curve_needs_zero_vd_a_negative_slope_and_an_even_grid():
    grid = np.linspace(-0.3, 0.3, 61)
    effective = model.curve_from_sweep(grid, -40e-6 * np.tanh(grid / 0.05) * 0.05 + 1e-9, "test")
    assert effective[30] == 0.0
    # The slope at 0 V is taken over the two neighbouring points, 10 mV either side.
    assert effective[40] == pytest.approx(0.05 * math.tanh(2.0) * 0.2 / math.tanh(0.2), rel=1e-6)
    with pytest.raises(ModelError, match="0 V"):
        model.curve_from_sweep(grid[31:], -40e-6 * grid[31:], "test")
    with pytest.raises(ModelError, match="does not pull vm down"):
        model.curve_from_sweep(grid, 40e-6 * grid, "test")
    params = {"gm1": GM1, "gm1_curve": {"levels": [0.4, 0.6, 0.8], "vd": [-0.1, 0.0, 0.05], "effective_vd": [[-0.1, 0.0, 0.05]] * 3}}
    none = (np.zeros(4), np.zeros(4, dtype=bool), np.zeros(4, dtype=bool))
    with pytest.raises(ModelError, match="even Vd grid"):
        model.large_signal_current(params, FrozenLoop(), SimpleNamespace(samples=4), np.zeros(4), np.full(4, 0.6), none, np.zeros(4))


def test_worst_eps_keeps_the_largest_magnitude_in_either_order():
    assert model.largest([0.01, -0.03, 0.02]) == -0.03
    assert model.largest([-0.03, 0.01, 0.02]) == -0.03
    assert model.largest([0.02, -0.01]) == 0.02
    with pytest.raises(ModelError):
        model.largest([])


def test_worst_tone_takes_the_sign_of_eps_into_account(monkeypatch):
    # A fill-on term of +0.01 in phase with eps: -0.02 gives the larger tone than +0.025.
    monkeypatch.setattr(model, "imd", lambda params, fill, eps: (abs(eps - 0.01), {}))
    assert model.worst_tone_eps({}, [0.025, -0.02]) == -0.02
    assert model.worst_tone_eps({}, [-0.02, 0.025]) == -0.02
    assert model.worst_tone_eps({}, [0.04, -0.02]) == 0.04
    with pytest.raises(ModelError):
        model.worst_tone_eps({}, [])


def test_record_must_hold_whole_tone_periods():
    with pytest.raises(ModelError, match="whole periods"):
        model.Record(periods=1, tone=79e3)
    assert model.Record(periods=20, tone=39e3).samples == 20 * 128 * transitions.STEPS


# MISSING OR GARBLED SIMULATION RESULTS
def test_figure_printed_as_nan_fails():
    with pytest.raises(ModelError, match="eps_pct"):
        blocks.parse_figures((CASES / "model_nan.log").read_text(), "model_eps.sp")


def test_missing_figure_line_fails():
    figures = blocks.parse_figures((CASES / "model_missing.log").read_text(), "model_eps.sp")
    with pytest.raises(ModelError, match="vos2_mv"):
        blocks.require(figures, ["gm1_us", "vos2_mv"], "model_eps.sp")


def test_empty_ngspice_output_has_no_figures():
    figures = blocks.parse_figures("", "model_rrl.sp")
    with pytest.raises(ModelError, match="no line for loop_1hz"):
        blocks.require(figures, ["loop_1hz"], "model_rrl.sp")


def test_empty_or_garbled_waveform_fails(tmp_path):
    empty = tmp_path / "transition_0.6"
    empty.write_text("")
    with pytest.raises(ModelError, match="missing or empty"):
        blocks.read_wrdata(empty, 2)
    with pytest.raises(ModelError):
        blocks.read_wrdata(CASES / "model_garbled_wrdata.txt", 2)
    with pytest.raises(ModelError, match="columns"):
        blocks.read_wrdata(CASES / "model_short_wrdata.txt", 2)


def test_mismatch_header_sets_the_seed_and_fails_without_one(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    copy = blocks.mismatch_header(header, 5, tmp_path / "copy.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in copy and ".option seed=5" in copy
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(ModelError, match="seed"):
        blocks.mismatch_header(header, 5, tmp_path / "copy.spice")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "model_params.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"gm1": -4e-05}')
    with pytest.raises(ModelError, match="eps_nominal"):
        model.load_parameters(broken)
