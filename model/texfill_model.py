#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import transitions  # noqa: E402
from blocks import ModelError  # noqa: E402

CLOCK_PERIOD = transitions.CLOCK_PERIOD
STEPS = transitions.STEPS
STEP = transitions.STEP
HALF_PERIOD = 64  # clock periods
CHOP_FREQUENCY = 1 / (2 * HALF_PERIOD * CLOCK_PERIOD)
FIRST_OPENING = 73.5  # clock periods, first window of the whole-circuit testbenches
WINDOW = 2  # clock periods
TONE = 79e3
AMPLITUDE = 0.2
LOAD = 10e-12
RECORD_PERIODS = 20  # chop periods, 1 ms
GLITCH_GRID = 10e-9  # the glitch testbench writes its output every 10 ns

FILL_OFF_TERMS = (
    "gm1_offset_ripple", "rrl_path", "spike_level", "spike_vd", "spike_slope", "input_chopper_charge",
    "gm1_large_signal",
)
FILL_ON_TERMS = (
    "gm1_offset_ripple", "rrl_path", "reconnection_level", "reconnection_signal", "eps",
    "gm2_offset_and_edges", "gm2_vd_edges", "input_chopper_charge", "gm2_input_charge", "gm1_large_signal",
)


# LOOP
class Loop:
    """Gm1 with its ideal gm into the output stage, Cc and Rz, out loaded with 10 pF.

    The states are vm, the voltage on Cc and out. The inputs are the input voltage, a current
    into vm and a current into out.
    """

    def __init__(self, params):
        gm1 = params["gm1"]
        stage = params["output"]
        rz, cc, cvm = stage["rz"], stage["cc"], stage["c_vm"]
        gm, go, total = stage["gm_out"], stage["g_out"], LOAD + stage["c_out"]
        self.a = np.array([
            [-1 / (rz * cvm), 1 / (rz * cvm), (1 / rz - gm1) / cvm],
            [1 / (rz * cc), -1 / (rz * cc), -1 / (rz * cc)],
            [(1 / rz - gm) / total, -1 / (rz * total), -(go + 1 / rz) / total],
        ])
        self.b = np.array([
            [gm1 / cvm, 1 / cvm, 0],
            [0, 0, 0],
            [0, 0, 1 / total],
        ])
        if np.any(np.linalg.eigvals(self.a).real >= 0):
            raise ModelError("the loop built from the block figures is not stable; check gm1 and the output stage")
        self.cache = {}

    def transfer(self, frequencies):
        """Gain from each input to out at each frequency."""
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        matrices = s[:, None, None] * np.eye(3) - self.a
        solved = np.linalg.solve(matrices, np.broadcast_to(self.b, matrices.shape))
        return solved[:, 2, :]

    def step_matrices(self, step):
        """Exact discrete-time update of the states over one step, and of a held current into vm."""
        values, vectors = np.linalg.eig(self.a)
        inverse = np.linalg.inv(vectors)
        update = (vectors @ np.diag(np.exp(values * step)) @ inverse).real
        held = np.linalg.solve(self.a, (update - np.eye(3)) @ self.b[:, 1])
        return update, held

    def respond(self, inputs):
        """Periodic steady-state out for inputs of shape (3, samples) over one record."""
        samples = inputs.shape[1]
        if samples not in self.cache:
            self.cache[samples] = self.transfer(np.fft.rfftfreq(samples, STEP))
        gain = self.cache[samples]
        spectrum = np.fft.rfft(inputs, axis=1)
        return np.fft.irfft(np.sum(gain.T * spectrum, axis=0), samples)


# RECORD
class Record:
    """A coherent record of whole chop periods, timed as the whole-circuit testbenches are."""

    def __init__(self, periods=RECORD_PERIODS, tone=TONE):
        self.periods = periods
        self.tone = tone
        self.clocks = 2 * HALF_PERIOD * periods
        self.samples = self.clocks * STEPS
        self.duration = self.clocks * CLOCK_PERIOD
        cycles = tone * self.duration
        if periods < 1 or abs(cycles - round(cycles)) > 1e-6:
            raise ModelError(f"{periods} chop periods hold {cycles:.4f} periods of {tone:g} Hz; the record must hold whole periods")
        self.time = np.arange(self.samples) * STEP
        clock = self.time / CLOCK_PERIOD
        self.openings = [(FIRST_OPENING + HALF_PERIOD * index) % self.clocks for index in range(2 * periods)]
        self.directions = [index % 2 for index in range(2 * periods)]
        half = np.floor((clock - FIRST_OPENING - 0.5) / HALF_PERIOD).astype(int)
        self.chop = np.where(half % 2 == 1, 1.0, -1.0)
        self.window = (((clock - FIRST_OPENING) % HALF_PERIOD) < WINDOW).astype(float)

    def place(self, pieces):
        """Sum of transition shapes, each (first sample, values), wrapped around the record."""
        total = np.zeros(self.samples)
        for first, values in pieces:
            index = (first + np.arange(len(values))) % self.samples
            total[index] += values
        return total


def tone_response(loop, record):
    """Input, ideal out and Vd of the tone, from the loop's own gain at the tone frequency."""
    omega = 2 * math.pi * record.tone
    gain = loop.transfer([record.tone])[0, 0]
    phasor = AMPLITUDE * np.exp(1j * omega * record.time)
    source = AMPLITUDE * np.sin(omega * record.time)
    out = np.imag(gain * phasor)
    vd = np.imag((1 - gain) * phasor)
    slope = AMPLITUDE * omega * np.cos(omega * record.time)
    return source, out, vd, slope


def periodic_integral(signal, rate, leak):
    """x with dx/dt = rate * signal - leak * x, in periodic steady state."""
    samples = len(signal)
    omega = 2 * math.pi * np.fft.rfftfreq(samples, STEP)
    return np.fft.irfft(rate * np.fft.rfft(signal) / (1j * omega + leak), samples)


def level_weights(levels, value):
    value = min(max(value, levels[0]), levels[-1])
    upper = int(np.searchsorted(levels, value, side="right"))
    upper = min(max(upper, 1), len(levels) - 1)
    fraction = (value - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
    return {upper - 1: 1 - fraction, upper: fraction}


# TERMS
def build_terms(params, record, fill, eps):
    """Inputs (input voltage, current into vm, current into out) of every term, one record."""
    loop = Loop(params)
    source, _, vd, slope = tone_response(loop, record)
    gm1 = params["gm1"]
    shapes = {name: np.array(value) for name, value in params["transition"]["shapes"].items()}
    levels = np.array(params["transition"]["levels"])
    start = transitions.SPAN[0] * STEPS
    gate = 1 - record.window if fill else np.ones(record.samples)
    zero = np.zeros(record.samples)

    # Level, Vd and slope of the tone at each window opening
    states = []
    for opening, direction in zip(record.openings, record.directions):
        index = int(round(opening * STEPS))
        states.append((index, direction, 0.6 + source[index], vd[index], slope[index]))

    def transition_sum(level_name, vd_name=None, slope_name=None):
        pieces = []
        for index, direction, level, vd_here, slope_here in states:
            values = 0.0
            for which, weight in level_weights(levels, level).items():
                part = shapes[level_name][which, direction].copy()
                if vd_name:
                    part += vd_here * shapes[vd_name][which, direction]
                if slope_name:
                    part += slope_here * shapes[slope_name][which, direction]
                values = values + weight * part
            pieces.append((index + start, values))
        return record.place(pieces)

    residual = params["vos1"] / (1 + params["rrl_loop_dc"])
    correction = periodic_integral(-record.chop * vd, 2 * math.pi * params["f_u"], 2 * math.pi * params["f_u"] / params["rrl_loop_dc"])
    terms = {
        "gm1_offset_ripple": (zero, gm1 * record.chop * residual * gate, zero),
        "rrl_path": (zero, -gm1 * record.chop * correction * gate, zero),
        "input_chopper_charge": (
            transition_sum("inp_level", "inp_vd", "inp_slope"),
            zero,
            transition_sum("inn_level", "inn_vd", "inn_slope"),
        ),
    }
    if not fill:
        terms["spike_level"] = (zero, transition_sum("gm1_off_level"), zero)
        terms["spike_vd"] = (zero, transition_sum("gm1_off_level", "gm1_off_vd") - terms["spike_level"][1], zero)
        terms["spike_slope"] = (zero, transition_sum("gm1_off_level", None, "gm1_off_slope") - terms["spike_level"][1], zero)
    else:
        terms["reconnection_level"] = (zero, transition_sum("gm1_on_level"), zero)
        terms["reconnection_signal"] = (
            zero, transition_sum("gm1_on_level", "gm1_on_vd", "gm1_on_slope") - terms["reconnection_level"][1], zero)
        terms["eps"] = (zero, gm1 * eps * record.window * vd, zero)
        terms["gm2_offset_and_edges"] = (zero, transition_sum("gm2_level"), zero)
        terms["gm2_vd_edges"] = (zero, transition_sum("gm2_level", "gm2_vd") - terms["gm2_offset_and_edges"][1], zero)
        terms["gm2_input_charge"] = (
            transition_sum("gm2_inp_level", "gm2_inp_vd"),
            zero,
            transition_sum("gm2_inn_level", "gm2_inn_vd"),
        )
    order = [name for name in (FILL_ON_TERMS if fill else FILL_OFF_TERMS) if name in terms]
    return loop, {name: np.array(terms[name]) for name in order}


# LARGE SIGNAL
def gm1_memory(params, record, fill):
    """Gm1's lost current per volt (spike_vd) placed at every transition, and where it is held.

    The shape is measured with a static Vd. Gm1 gives no current in the dead time whatever Vd
    does there, so up to the make the shape multiplies the Vd of the moment. After the make the
    internal nodes settle from their state at the make, so the shape multiplies the Vd held there.
    """
    shape = np.zeros(record.samples)
    held = np.zeros(record.samples, dtype=bool)
    make = np.zeros(record.samples, dtype=bool)
    if fill:
        return shape, held, make
    source, _, _, _ = tone_response(Loop(params), record)
    shapes = np.array(params["transition"]["shapes"]["gm1_off_vd"])
    levels = np.array(params["transition"]["levels"])
    start = transitions.SPAN[0] * STEPS
    pieces = []
    for opening, direction in zip(record.openings, record.directions):
        index = int(round(opening * STEPS))
        values = sum(weight * shapes[which, direction] for which, weight in level_weights(levels, 0.6 + source[index]).items())
        pieces.append((index + start, values))
        moment = index + int(round(transitions.MAKE * STEPS))
        make[moment % record.samples] = True
        held[(moment + 1 + np.arange(transitions.SPAN[1] * STEPS - int(round(transitions.MAKE * STEPS)))) % record.samples] = True
    return record.place(pieces), held, make


def compressed(curve, vd, level):
    """Gm1's output current over its small-signal gm, as a Vd, from the large-signal curve."""
    levels = np.asarray(curve["levels"])
    grid = np.asarray(curve["vd"])
    table = np.asarray(curve["effective_vd"])
    vd = np.clip(vd, grid[0], grid[-1])
    total = 0.0
    for which, weight in level_weights(levels, level).items():
        total = total + weight * np.interp(vd, grid, table[which])
    return total


def large_signal_current(params, loop, record, vd, level, memory, departure):
    """Current into vm that the linear loop lacks, self-consistent with out.

    Gm1's current is gm1 times the compressed Vd, plus its lost current per volt times the
    compressed Vd of the moment or of the make (gm1_memory). The linear terms already carry
    gm1 Vd and the lost current at the opening's Vd (departure), so those are taken off. The loop
    is stepped twice round the record, so that the second pass starts from a settled state.
    """
    curve = params["gm1_curve"]
    grid = np.asarray(curve["vd"], dtype=float)
    spacing = float(grid[1] - grid[0])
    if len(grid) < 3 or not np.allclose(np.diff(grid), spacing, rtol=1e-6, atol=1e-12):
        raise ModelError("the Gm1 large-signal curve must be on an even Vd grid of three points or more")
    levels = np.asarray(curve["levels"], dtype=float)
    tables = [list(map(float, row)) for row in np.asarray(curve["effective_vd"], dtype=float)]
    last = len(grid) - 1
    clipped = np.clip(level, levels[0], levels[-1])
    lower = np.clip(np.searchsorted(levels, clipped, side="right") - 1, 0, len(levels) - 2)
    fraction = (clipped - levels[lower]) / (levels[lower + 1] - levels[lower])

    update, hold = loop.step_matrices(STEP)
    (u00, u01, u02), (u10, u11, u12), (u20, u21, u22) = update.tolist()
    h0, h1, h2 = hold.tolist()
    gm1, first = float(params["gm1"]), float(grid[0])
    shape, held, make = memory
    vd_list, shape_list, departure_list = vd.tolist(), shape.tolist(), departure.tolist()
    held_list, make_list = held.tolist(), make.tolist()
    lower_list, fraction_list = lower.tolist(), fraction.tolist()
    current = [0.0] * record.samples
    x0 = x1 = x2 = 0.0
    at_make = 0.0
    for _ in range(2):
        for k in range(record.samples):
            v = vd_list[k] - x2
            position = min(max((v - first) / spacing, 0.0), last - 1e-9)
            j = int(position)
            part = position - j
            below, above = tables[lower_list[k]], tables[lower_list[k] + 1]
            low = below[j] + part * (below[j + 1] - below[j])
            high = above[j] + part * (above[j + 1] - above[j])
            effective = low + fraction_list[k] * (high - low)
            if make_list[k]:
                at_make = effective
            memory_vd = at_make if held_list[k] else effective
            extra = gm1 * (effective - v) + shape_list[k] * memory_vd - departure_list[k]
            current[k] = extra
            x0, x1, x2 = (u00 * x0 + u01 * x1 + u02 * x2 + h0 * extra,
                          u10 * x0 + u11 * x1 + u12 * x2 + h1 * extra,
                          u20 * x0 + u21 * x1 + u22 * x2 + h2 * extra)
    return np.array(current)


def tone_phasor(record, values, frequency):
    """Peak phasor of `values` at `frequency`, an exact bin of the record."""
    cycles = frequency * record.duration
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{frequency:g} Hz is not a bin of a {record.duration * 1e3:g} ms record")
    return 2 * np.mean(values * np.exp(-2j * math.pi * frequency * record.time))


def evaluate(params, fill, eps=None, periods=RECORD_PERIODS, tone=TONE):
    """Output error of every term and their sum, for fill-in off or on."""
    record = Record(periods, tone)
    eps = params["eps_worst"] if eps is None else eps
    loop, terms = build_terms(params, record, fill, eps)
    errors = {name: loop.respond(inputs) for name, inputs in terms.items()}
    source, ideal, vd, _ = tone_response(loop, record)

    # Gm1 compression, from the Vd of every linear term
    inputs = np.sum([terms[name][0] for name in terms], axis=0)
    linear_vd = vd + inputs - np.sum(list(errors.values()), axis=0)
    departure = terms["spike_vd"][1] if "spike_vd" in terms else np.zeros(record.samples)
    extra = large_signal_current(params, loop, record, linear_vd, 0.6 + source + inputs, gm1_memory(params, record, fill), departure)
    zero = np.zeros(record.samples)
    errors["gm1_large_signal"] = loop.respond(np.array([zero, extra, zero]))
    total = np.sum(list(errors.values()), axis=0)
    return record, errors, total, ideal


def imd_frequencies(tone):
    return {"4fch_fin": 4 * CHOP_FREQUENCY - tone, "2fch_fin": 2 * CHOP_FREQUENCY - tone}


def dbc(amplitude):
    return 20 * math.log10(max(abs(amplitude), 1e-30) / AMPLITUDE)


def imd(params, fill, eps=None, tone=TONE, periods=RECORD_PERIODS):
    """Tone at 4FCH-Fin of the sum and of each term, as peak volts."""
    record, errors, total, _ = evaluate(params, fill, eps, periods, tone)
    frequency = abs(imd_frequencies(tone)["4fch_fin"])
    return abs(tone_phasor(record, total, frequency)), {
        name: abs(tone_phasor(record, error, frequency)) for name, error in errors.items()
    }


def glitch(params, fill, eps):
    """Peak output glitch as the glitch testbench measures it, over the same window."""
    record, errors, total, ideal = evaluate(params, fill, eps)
    grid = np.arange(measure.GLITCH_WINDOW[0], measure.GLITCH_WINDOW[1] + GLITCH_GRID / 2, GLITCH_GRID)
    out = 0.6 + ideal + total
    peak = measure.glitch_peak(grid, np.interp(grid, record.time, out))
    shares = {name: measure.glitch_peak(grid, np.interp(grid, record.time, error)) for name, error in errors.items()}
    return peak, shares


def noise_floor_dbc(params, duration):
    """White noise in one bin of a record of the given length, as dBc of the 0.2 V peak tone."""
    power = (params["noise_nv"] * 1e-9) ** 2 / duration
    return 10 * math.log10(2 * power / AMPLITUDE ** 2)


# PARAMETERS FROM THE BLOCK SIMULATIONS
def output_stage(setup):
    _, figures = blocks.run("model_output.sp", setup, "output")
    names = ["y21_re_10k", "y22_re_10k", "y11_im_1m", "y12_re_1m", "y12_im_1m", "y22_im_1m"]
    y21, y22, y11_im, y12_re, y12_im, y22_im = blocks.require(figures, names, "model_output.sp")
    omega = 2 * math.pi * 1e6
    branch = 1 / complex(-y12_re, -y12_im)
    stage = {
        "rz": branch.real,
        "cc": -1 / (omega * branch.imag),
        "c_vm": (y11_im + y12_im) / omega,
        "c_out": (y22_im + y12_im) / omega,
        "gm_out": y21,
        "g_out": y22,
    }
    if not (stage["rz"] > 0 and stage["cc"] > 0 and stage["c_vm"] > 0 and stage["gm_out"] > 0):
        raise ModelError(f"model_output.sp: the output stage's two-port gives no passive Rz, Cc and C_vm ({stage})")
    return stage


def gm_and_offsets(setup, header=None, name="eps"):
    _, figures = blocks.run("model_eps.sp", setup, name, header)
    names = ["gm1_us", "gm2_us", "eps_pct", "vos1_mv", "vos2_mv", "gm1_sign"]
    return dict(zip(names, blocks.require(figures, names, f"model_eps.sp ({name})")))


def worst_eps(setup):
    """eps of the fixed-seed mismatch set, seeds 1 to 8, and the one of largest magnitude."""
    samples = []
    for seed in range(1, blocks.MISMATCH_SAMPLES + 1):
        folder = setup.folder / "model_blocks" / f"eps_seed_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header = blocks.mismatch_header(setup.header, seed, folder / "header.spice")
        samples.append(gm_and_offsets(setup, header, f"eps_seed_{seed}")["eps_pct"] / 100)
    return samples, largest(samples)


def largest(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise ModelError("no mismatch samples to take the worst from")
    return max(values, key=abs)


def ripple_loop(setup):
    _, figures = blocks.run("model_rrl.sp", setup, "rrl")
    loop_1hz, loop_dc = blocks.require(figures, ["loop_1hz", "loop_10mhz"], "model_rrl.sp")
    return {"f_u": loop_1hz * 1.0, "rrl_loop_dc": loop_dc}


def noise(setup):
    _, figures = blocks.run("model_noise.sp", setup, "noise")
    return blocks.require(figures, ["vn_nv"], "model_noise.sp")[0]


def transition_shapes(setup):
    folder, figures = blocks.run("model_transition.sp", setup, "transition")
    blocks.require(figures, ["iref1_ua", "iref2_ua", "vhold_v"], "model_transition.sp")
    shapes = {name: [] for name in transitions.SHAPES}
    levels_figures = []
    for level in transitions.LEVELS:
        level_shapes, level_figures = transitions.extract(folder / f"transition_{level:g}")
        for name in shapes:
            shapes[name].append(level_shapes[name])
        levels_figures.append(level_figures)
    middle = levels_figures[transitions.LEVELS.index(0.6)]
    return {
        "levels": list(transitions.LEVELS),
        "shapes": {name: np.array(value).tolist() for name, value in shapes.items()},
        "figures": {f"{name}_at_{level:g}": value for level, level_figures in zip(transitions.LEVELS, levels_figures)
                    for name, value in level_figures.items()},
        "gm1_signed": -middle["gm1_time_us"] * 1e-6,
    }


def gm1_curve(setup):
    """Gm1's output current against Vd at each level, as the Vd that its small-signal gm would need."""
    folder, _ = blocks.run("model_gm1_large.sp", setup, "gm1_large")
    curves, grid = [], None
    for level in transitions.LEVELS:
        sweep, currents = blocks.read_wrdata(folder / f"large_{level:g}", 1)
        effective = curve_from_sweep(sweep, currents[:, 0], f"model_gm1_large.sp at {level:g} V")
        if grid is not None and (len(sweep) != len(grid) or not np.allclose(sweep, grid)):
            raise ModelError(f"model_gm1_large.sp: the Vd sweep at {level:g} V differs from the first level's")
        grid = sweep
        curves.append(effective.tolist())
    return {"levels": list(transitions.LEVELS), "vd": grid.tolist(), "effective_vd": curves}


def curve_from_sweep(sweep, current, source):
    """Current less its value at Vd = 0, over the slope there."""
    middle = int(np.argmin(np.abs(sweep)))
    if abs(sweep[middle]) > 1e-9 or middle == 0 or middle == len(sweep) - 1:
        raise ModelError(f"{source}: the Vd sweep must hold 0 V inside its range")
    slope = (current[middle + 1] - current[middle - 1]) / (sweep[middle + 1] - sweep[middle - 1])
    if slope >= 0:
        raise ModelError(f"{source}: Gm1 does not pull vm down for a positive Vd (slope {slope:.3g} S)")
    return (current - current[middle]) / slope


def measure_parameters(setup, mismatch=True, corner=""):
    stage = output_stage(setup)
    gms = gm_and_offsets(setup)
    if gms["gm1_sign"] >= 0:
        raise ModelError("model_eps.sp: Gm1 does not pull vm down for a positive input")
    samples, worst = worst_eps(setup) if mismatch else ([], None)
    shapes = transition_shapes(setup)
    params = {
        "corner": corner,
        "gm1": shapes["gm1_signed"],
        "gm1_ac": -gms["gm1_us"] * 1e-6,
        "gm2_ac": -gms["gm2_us"] * 1e-6,
        "eps_nominal": gms["eps_pct"] / 100,
        "eps_samples": samples,
        "eps_worst": worst if mismatch else gms["eps_pct"] / 100,
        "vos1": gms["vos1_mv"] * 1e-3,
        "vos2": gms["vos2_mv"] * 1e-3,
        "noise_nv": noise(setup),
        "output": stage,
        "transition": shapes,
        "gm1_curve": gm1_curve(setup),
    }
    params.update(ripple_loop(setup))
    return params


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file; run the model bench first")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    needed = ["gm1", "eps_nominal", "eps_worst", "vos1", "vos2", "f_u", "rrl_loop_dc", "noise_nv", "output", "transition", "gm1_curve"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


# REPORTS
def parameter_lines(params):
    stage = params["output"]
    lines = {
        "gm1_us": -params["gm1"] * 1e6,
        "gm1_ac_us": -params["gm1_ac"] * 1e6,
        "gm2_ac_us": -params["gm2_ac"] * 1e6,
        "eps_nominal_pct": params["eps_nominal"] * 100,
        "eps_worst_pct": params["eps_worst"] * 100,
        "vos1_uv": params["vos1"] * 1e6,
        "vos2_uv": params["vos2"] * 1e6,
        "f_u_hz": params["f_u"],
        "rrl_loop_dc": params["rrl_loop_dc"],
        "noise_nv": params["noise_nv"],
        "gm_out_us": stage["gm_out"] * 1e6,
        "cc_pf": stage["cc"] * 1e12,
        "rz_kohm": stage["rz"] * 1e-3,
        "c_vm_pf": stage["c_vm"] * 1e12,
        "gbw_mhz": -params["gm1"] / (2 * math.pi * stage["cc"]) * 1e-6,
    }
    for index, sample in enumerate(params.get("eps_samples", []), 1):
        lines[f"eps_seed_{index}_pct"] = sample * 100
    shapes = params["transition"]["shapes"]
    for which, level in enumerate(params["transition"]["levels"]):
        charge = np.sum(np.array(shapes["gm1_off_level"])[which], axis=1) * STEP
        lines[f"spike_charge_{int(round(level * 10))}_fc"] = float(np.mean(np.abs(charge))) * 1e15
        lost = np.sum(np.array(shapes["gm1_off_vd"])[which], axis=1) * STEP / -params["gm1"]
        lines[f"spike_vd_time_{int(round(level * 10))}_ns"] = float(np.mean(lost)) * 1e9
        # The dead time takes T/2 of it, and the wrong sign after the make about 2 tau1.
        lines[f"gm1_tau_{int(round(level * 10))}_ns"] = (float(np.mean(lost)) - CLOCK_PERIOD / 2) / 2 * 1e9
    return lines


def term_lines(params, fill, eps, prefix):
    total, shares = imd(params, fill, eps)
    lines = {f"{prefix}_dbc": dbc(total), f"{prefix}_uv": total * 1e6}
    for name, amplitude in shares.items():
        lines[f"{prefix}_{name}_uv"] = amplitude * 1e6
    return total, lines


def print_lines(lines):
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def worst_tone_eps(params, samples):
    """The eps of the set whose fill-on tone is largest. Other fill-on terms add to the eps term
    with their own phase, so the sign of eps matters as well as its size."""
    if not samples:
        raise ModelError("no mismatch samples to take the worst from")
    return max(samples, key=lambda eps: imd(params, fill=True, eps=eps)[0])


def bench(arguments):
    import os

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    setup = blocks.Setup.from_environment(folder)
    params = measure_parameters(setup, mismatch=True, corner=os.environ.get("SIGNOFF_CORNER", ""))
    params["eps_worst"] = worst_tone_eps(params, params["eps_samples"])
    (folder / "model_params.json").write_text(json.dumps(params))
    lines = parameter_lines(params)
    off, off_lines = term_lines(params, False, params["eps_worst"], "imd_off")
    on, on_lines = term_lines(params, True, params["eps_worst"], "imd_on")
    lines.update(off_lines)
    lines.update(on_lines)
    lines["imd_gain_db"] = dbc(off) - dbc(on)
    lines["noise_floor_1ms_dbc"] = noise_floor_dbc(params, Record().duration)
    print_lines(lines)
    return 0


def terms(arguments):
    params = load_parameters(arguments.params)
    fill = arguments.fill == "on"
    eps = params["eps_nominal"] if arguments.eps == "nominal" else params["eps_worst"]
    total, lines = term_lines(params, fill, eps, f"imd_{arguments.fill}")
    print(f"Tone at 4FCH-Fin with fill-in {arguments.fill}, 79 kHz 0.2 V peak in, eps {eps * 100:.3g} % (model, corner {params.get('corner') or 'unknown'})")
    print_lines(lines)
    return 0


def spectrum(arguments):
    params = load_parameters(arguments.params)
    fill = arguments.fill == "on"
    record, errors, total, ideal = evaluate(params, fill, params["eps_worst"], arguments.periods, arguments.fin)
    values = ideal + total
    bins = np.fft.rfft(values) * 2 / record.samples
    frequencies = np.fft.rfftfreq(record.samples, STEP)
    floor = (params["noise_nv"] * 1e-9) ** 2 / record.duration
    level = 10 * np.log10((np.abs(bins) ** 2 + 2 * floor) / AMPLITUDE ** 2)
    keep = frequencies <= 1e6
    with open(arguments.csv, "w") as handle:
        handle.write("frequency_hz,level_dbc\n")
        for frequency, value in zip(frequencies[keep], level[keep]):
            handle.write(f"{frequency:.6g},{value:.4f}\n")
    lines = {"noise_floor_dbc": noise_floor_dbc(params, record.duration)}
    for name, frequency in imd_frequencies(arguments.fin).items():
        lines[f"tone_{name}_dbc"] = dbc(tone_phasor(record, total, abs(frequency)))
    print_lines(lines)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="texfill_model.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    term = commands.add_parser("terms")
    term.add_argument("--params", required=True)
    term.add_argument("--fill", choices=["on", "off"], required=True)
    term.add_argument("--eps", choices=["worst", "nominal"], default="worst")
    spectral = commands.add_parser("spectrum")
    spectral.add_argument("--params", required=True)
    spectral.add_argument("--fill", choices=["on", "off"], required=True)
    spectral.add_argument("--fin", type=float, default=TONE)
    spectral.add_argument("--periods", type=int, default=RECORD_PERIODS)
    spectral.add_argument("--csv", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        return {"bench": bench, "terms": terms, "spectrum": spectrum}[arguments.command](arguments)
    except ModelError as error:
        print(f"texfill_model.py {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
