import math
import sys
from pathlib import Path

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


def test_worst_eps_keeps_the_largest_magnitude_in_either_order():
    assert model.largest([0.01, -0.03, 0.02]) == -0.03
    assert model.largest([-0.03, 0.01, 0.02]) == -0.03
    assert model.largest([0.02, -0.01]) == 0.02
    with pytest.raises(ModelError):
        model.largest([])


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
