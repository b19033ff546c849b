import numpy as np

from blocks import ModelError, read_wrdata

CLOCK_PERIOD = 390.625e-9
STEPS = 128  # samples a clock period on the model's grid
STEP = CLOCK_PERIOD / STEPS
LEVELS = (0.4, 0.6, 0.8)
OPENINGS = (16, 40)  # window openings in the deck, clock periods
MAKE = 1.0  # clock periods from the window opening to the make of Gm1's choppers
VD_STEP = 10e-3
SLOPE = 2e4
SPAN = (-12, 10)  # clock periods kept around each window opening
STAND_IN_RESISTANCE = 3e3  # stand-in of the out node in the input charge cases
STAND_IN_CAPACITANCE = 10e-12
VECTORS = (
    "off_0", "off_d", "off_s", "on_0", "on_d", "on_s", "gm2_0", "gm2_d",
    "kick_0_inp", "kick_0_inn", "kick_d_inp", "kick_d_inn", "kick_s_inp", "kick_s_inn",
    "gkick_0_inp", "gkick_0_inn", "gkick_d_inp", "gkick_d_inn",
)

# Each shape is a current in A into vm or out, or a voltage in V at inp, per volt of Vd for *_vd
# and per V/s of input slope for *_slope.
SHAPES = (
    "gm1_off_level", "gm1_off_vd", "gm1_off_slope", "gm1_on_level", "gm1_on_vd", "gm1_on_slope",
    "gm2_level", "gm2_vd", "inn_level", "inn_vd", "inn_slope", "inp_level", "inp_vd", "inp_slope",
    "gm2_inn_level", "gm2_inn_vd", "gm2_inp_level", "gm2_inp_vd",
)


def relative_time():
    return np.arange(SPAN[0] * STEPS, SPAN[1] * STEPS) / STEPS


def extract(path):
    """Shapes of both transitions (phi1 to phi2, then back) at one level, and the block figures."""
    time, values = read_wrdata(path, len(VECTORS))
    expected = (OPENINGS[1] + SPAN[1] + 3) * STEPS
    if len(time) < expected:
        raise ModelError(f"{path}: {len(time)} samples, the transition deck writes at least {expected}")
    if abs(time[1] - time[0] - STEP) > 1e-3 * STEP:
        raise ModelError(f"{path}: samples {time[1] - time[0]:.4g} s apart, not T/{STEPS}")
    wave = dict(zip(VECTORS, values.T))
    rel = relative_time()
    window = (rel >= 0) & (rel < 2)
    outside = 1.0 - window

    shapes = {name: [] for name in SHAPES}
    gm1, gm2, offset1, offset2 = [], [], [], []
    for index, opening in enumerate(OPENINGS):
        first = opening * STEPS
        segment = slice(first + SPAN[0] * STEPS, first + SPAN[1] * STEPS)
        slope = SLOPE if index == 0 else -SLOPE

        def mean(signal, start, stop):
            return float(np.mean(signal[first + int(start * STEPS):first + int(stop * STEPS)]))

        # Steady values before the window and after it, switched at the break
        def steady(signal, before=(-3, -0.5)):
            early = mean(signal, *before)
            late = mean(signal, 10, 11.5)
            return np.where(rel < 0.5, early, late), early, late

        # GM1, FILL-IN OFF
        level = wave["off_0"]
        base, early, late = steady(level)
        shapes["gm1_off_level"].append(level[segment] - base)
        offset1.append((early - late) / 2)
        step = wave["off_d"] - level
        base, early, late = steady(step)
        gm1.append((early + late) / 2 / VD_STEP)
        shapes["gm1_off_vd"].append((step[segment] - base) / VD_STEP)
        ramp = wave["off_s"] - level
        base, _, _ = steady(ramp)
        shapes["gm1_off_slope"].append(np.where(rel < -2, 0.0, ramp[segment] - base) / slope)

        # INPUT CHOPPER CHARGE
        # The stand-in's own current, C dv/dt + v/R, is what the model puts into out.
        for case, slope_name in (("0", "level"), ("d", "vd"), ("s", "slope")):
            for node in ("inn", "inp"):
                signal = wave[f"kick_{case}_{node}"] - (wave[f"kick_0_{node}"] if case != "0" else 0)
                if case == "s":
                    signal = signal - slope * (np.arange(len(signal)) - first) * STEP
                base, _, _ = steady(signal)
                shape = signal[segment] - base
                if node == "inn":
                    shape = stand_in_current(shape)
                if case == "d":
                    shape = shape / VD_STEP
                elif case == "s":
                    shape = np.where(rel < -2, 0.0, shape) / slope
                shapes[f"{node}_{slope_name}"].append(shape)

        # GM1, FILL-IN ON
        # Inside the window Gm1's output is on dump, so all it puts on vm there is a departure.
        level = wave["on_0"]
        base, _, _ = steady(level)
        shapes["gm1_on_level"].append(level[segment] - base * outside)
        step = wave["on_d"] - level
        base, _, _ = steady(step)
        shapes["gm1_on_vd"].append((step[segment] - base * outside) / VD_STEP)
        ramp = wave["on_s"] - level
        base, _, _ = steady(ramp)
        shapes["gm1_on_slope"].append(np.where(rel < -2, 0.0, ramp[segment] - base * outside) / slope)

        # GM2
        # Gm2's gm in the window is taken over its second half, and the model applies it as
        # gm1 (1 + eps), so the shape keeps only the edges.
        level = wave["gm2_0"]
        base, _, _ = steady(level)
        shapes["gm2_level"].append(level[segment] - base)
        step = wave["gm2_d"] - level
        base, _, _ = steady(step)
        late_window = (rel >= 1) & (rel < 2)
        held = float(np.mean((step[segment] - base)[late_window])) / VD_STEP
        gm2.append(held)
        offset2.append(mean(level, 1, 2))
        shapes["gm2_vd"].append((step[segment] - base) / VD_STEP - held * window)
        for node in ("inn", "inp"):
            level_in = wave[f"gkick_0_{node}"]
            base, _, _ = steady(level_in, before=(-15.5, -12.5))
            shape = level_in[segment] - base
            shapes[f"gm2_{node}_level"].append(stand_in_current(shape) if node == "inn" else shape)
            step_in = wave[f"gkick_d_{node}"] - level_in
            base, _, _ = steady(step_in, before=(-15.5, -12.5))
            shape = (step_in[segment] - base) / VD_STEP
            shapes[f"gm2_{node}_vd"].append(stand_in_current(shape) if node == "inn" else shape)

    # Gm2 is not chopped, so both directions take the second transition's shapes. The first
    # follows the operating point, and at 0.4 V Gm2's inputs then show an event 8 T after the
    # window that the second transition and the whole-circuit glitch testbench do not have.
    for name in shapes:
        if name.startswith("gm2_"):
            shapes[name] = [shapes[name][1], shapes[name][1]]
    gm2 = gm2[1:]
    offset2 = offset2[1:]

    gm1_signed = float(np.mean(gm1))
    gm2_signed = float(np.mean(gm2))
    if gm1_signed >= 0 or gm2_signed >= 0:
        raise ModelError(f"{path}: Gm1 ({gm1_signed:.3g} S) or Gm2 ({gm2_signed:.3g} S) does not pull vm down for a positive input")
    figures = {
        "gm1_time_us": -gm1_signed * 1e6,
        "gm2_window_us": -gm2_signed * 1e6,
        "vos1_chopped_uv": float(np.mean(offset1)) / gm1_signed * 1e6,
        "vos2_window_uv": float(np.mean(offset2)) / gm2_signed * 1e6,
    }
    return {name: np.array(value) for name, value in shapes.items()}, figures



def stand_in_current(voltage):
    """Current into the out node's stand-in that gives this voltage departure."""
    return STAND_IN_CAPACITANCE * np.gradient(voltage, STEP) + voltage / STAND_IN_RESISTANCE
