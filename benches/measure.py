"""Figures of the whole-circuit testbenches, from the waveforms that the decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 390.625e-9
CHOP_FREQUENCY = 20e3

# Last four chop periods of a 0.6 ms run, from the middle of the half-period after the
# fifteenth transition. The first transition opens 73.5 T after the start of the run.
WINDOW = (1001.5 * CLOCK_PERIOD, 1513.5 * CLOCK_PERIOD)

# Last 0.5 ms of a 0.9 ms glitch run, after rrl_fast has fallen
GLITCH_WINDOW = (0.4e-3, 0.9e-3)
GLITCH_TONE = 79e3
GLITCH_HARMONICS = 3


class MeasureError(Exception):
    pass


def read_table(path, width, kind, points, least=16):
    """The rows of a wrdata file as an array, each `width` numbers wide."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {kind} file; did the simulation run?")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {width} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < least:
        raise MeasureError(f"{path}: only {len(rows)} {points}")
    return np.array(rows)


def read_columns(path, signals):
    """Time and values of a wrdata file holding `signals` vectors (time, value pairs)."""
    table = read_table(path, 2 * signals, "waveform", "samples")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(signals)]


def window(time, values, start, stop):
    """The samples of each of `values` between start and stop, with their time."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the waveform spans {time[0]:.6g} to {time[-1]:.6g} s, not the window {start:.6g} to {stop:.6g} s")
    inside = (time >= start) & (time <= stop)
    return time[inside], [signal[inside] for signal in values]


def mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])


def rms(time, values):
    return math.sqrt(mean(time, values ** 2))


def tone_rms(time, values, frequency):
    """Rms of the component at `frequency`, over a window of whole periods."""
    phasor = np.exp(-2j * math.pi * frequency * time)
    amplitude = 2 * np.trapezoid(values * phasor, time) / (time[-1] - time[0])
    return abs(amplitude) / math.sqrt(2)


def glitch_residue(time, values, tone=GLITCH_TONE, harmonics=GLITCH_HARMONICS):
    """The waveform less a least-squares fit of DC and the tone's first harmonics."""
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * tone * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return values - basis @ weights


def glitch_peak(time, values, tone=GLITCH_TONE, harmonics=GLITCH_HARMONICS):
    """Peak of the waveform less a least-squares fit of DC and the tone's first harmonics."""
    return float(np.max(np.abs(glitch_residue(time, values, tone, harmonics))))


def improvement_db(off, on):
    if not (off > 0 and on > 0):
        raise MeasureError(f"glitch peaks must be positive, got off {off} and on {on}")
    return 20 * math.log10(off / on)


# FIGURES OF EACH TESTBENCH
def buffer(folder):
    time, (error, supply) = window(*read_columns(folder / "buffer_out.txt", 2), *WINDOW)
    return {"error_uvrms": rms(time, error) * 1e6, "idd_ua": mean(time, supply) * 1e6}


def residual(folder):
    time, (error,) = window(*read_columns(folder / "residual_error.txt", 1), *WINDOW)
    return {"offset_uv": abs(mean(time, error)) * 1e6, "ripple_uvrms": tone_rms(time, error, CHOP_FREQUENCY) * 1e6}


def glitch(folder):
    time, (out_off, out_on) = window(*read_columns(folder / "glitch_out.txt", 2), *GLITCH_WINDOW)
    off = glitch_peak(time, out_off)
    on = glitch_peak(time, out_on)
    return {"off_uv": off * 1e6, "on_uv": on * 1e6, "improvement_db": improvement_db(off, on)}


def glitch_single(folder):
    time, (out,) = window(*read_columns(folder / "glitch_out.txt", 1), *GLITCH_WINDOW)
    return {"glitch_uv": glitch_peak(time, out) * 1e6}


# LOOP GAIN AND PHASE MARGIN
# Each case of the pm bench holds the controls of one chop phase, Gm1 or Gm2 holding the loop,
# with the ripple loop in normal or fast mode.
PM_HOLDERS = ("gm1", "gm2")
PM_CASES = ("phi1", "phi2", "phi1_fast", "phi2_fast")


def read_complex(path, signals):
    """Frequency and complex values of a wrdata file of `signals` AC vectors."""
    table = read_table(path, 3 * signals, "AC", "frequencies")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency does not increase from above 0")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(signals)]


def double_injection(out_voltage, inn_voltage, break_current):
    """Loop gain from a series voltage run and a shunt current run at the same break.

    The voltage run gives v(out) and v(inn) with 1 V in series from out to inn. The current
    run injects 1 A into inn and gives the current that leaves inn through the break toward
    out. Middlebrook's combination removes the loading of either side.
    """
    voltage_ratio = -out_voltage / inn_voltage
    current_ratio = break_current / (1 - break_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_margin(frequency, loop):
    """Unity-gain frequency, phase margin in degrees, and the highest loop gain in dB from
    3 times the unity crossing to the end of the sweep."""
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("the loop gain has a zero or non-finite point")
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain is {gain_db[0]:.3g} dB at {frequency[0]:.3g} Hz, under 0 dB at the start")
    if not -180 < phase_deg[0] <= 0:
        raise MeasureError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase_deg[0]:.1f} deg, not that of negative feedback")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = np.log10(frequency)
    f_unity = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    beyond = frequency >= 3 * f_unity
    if not np.any(beyond):
        raise MeasureError(f"the sweep ends before 3 x the unity crossing ({f_unity:.3g} Hz)")
    return f_unity, 180 + phase, float(np.max(gain_db[beyond]))


PM_CONTROLS = ("phi1", "phi2", "fill", "bias_en", "rrl_fast")


def check_controls(path, holder, case):
    """The operating point of a pm case must hold the controls that its name says, so that a
    parameter the deck failed to change cannot pass as another case."""
    table = read_table(path, 2 * (1 + len(PM_CONTROLS)), "operating point", "rows", least=1)
    if len(table) != 1:
        raise MeasureError(f"{path}: {len(table)} rows where one operating point was expected")
    vdd = table[0, 1]
    if not vdd > 1:
        raise MeasureError(f"{path}: vdd is {vdd:.3g} V")
    phase_two = case.startswith("phi2")
    wanted = {"phi1": not phase_two, "phi2": phase_two, "fill": holder == "gm2", "bias_en": holder == "gm2",
              "rrl_fast": case.endswith("_fast")}
    for index, control in enumerate(PM_CONTROLS, 1):
        level = table[0, 2 * index + 1]
        if abs(level - wanted[control] * vdd) > 0.01 * vdd:
            raise MeasureError(f"{path}: {control} is {level:.3g} V, not {'high' if wanted[control] else 'low'} as in {holder}_{case}")


def pm(folder):
    figures = {}
    for holder in PM_HOLDERS:
        margins = []
        peaks = []
        for case in PM_CASES:
            name = f"{holder}_{case}"
            check_controls(folder / f"pm_{name}_controls.txt", holder, case)
            frequency, (out_voltage, inn_voltage) = read_complex(folder / f"pm_{name}_voltage.txt", 2)
            current_frequency, (break_current,) = read_complex(folder / f"pm_{name}_current.txt", 1)
            if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9):
                raise MeasureError(f"pm_{name}: the voltage and current runs have other frequencies")
            if not np.allclose(inn_voltage - out_voltage, 1, atol=1e-6):
                raise MeasureError(f"pm_{name}_voltage.txt: v(inn) - v(out) is not the 1 V of the series source")
            f_unity, margin, peak = unity_margin(frequency, double_injection(out_voltage, inn_voltage, break_current))
            figures[f"pm_{name}_deg"] = margin
            figures[f"f_unity_{name}_mhz"] = f_unity * 1e-6
            margins.append(margin)
            peaks.append(peak)
        figures[f"pm_{holder}_deg"] = min(margins)
        figures[f"hf_peak_{holder}_db"] = max(peaks)
    return figures


BENCHES = {"buffer": buffer, "residual": residual, "glitch": glitch, "glitch_single": glitch_single, "pm": pm}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}, in the run folder or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
