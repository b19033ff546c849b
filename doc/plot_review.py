"""Plots and readings for the design review table, from the buffer and residual benches.

Generator of doc/img/review_vm_transition.png and doc/img/review_rrl_release.png.
Usage: python3 doc/plot_review.py BUFFER_RUN_FOLDER RESIDUAL_RUN_FOLDER
The folders are the tt run folders of `signoff sim ... buffer` and `... residual`, which hold
buffer_vm.txt and residual_timing.txt. It also prints the level of every timing output in
reset (at 5 T, while rst_n is low) and the integrator voltage before and after rrl_fast falls.
The readings need NumPy only; the plots need matplotlib.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import CLOCK_PERIOD as T, MeasureError, read_columns  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
HALF_SUPPLY = 0.9
VM_NAMES = ["vm", "dump", "phi1", "phi2", "fill"]
TIMING_NAMES = ["phi1", "phi2", "fill", "bias_en", "rrl_fast", "rrl_reset", "integrator"]


def read_named(path, names):
    time, values = read_columns(path, len(names))
    return time, dict(zip(names, values))


def edges(time, signal, rising, level=HALF_SUPPLY):
    """Times where `signal` crosses `level` upwards (rising) or downwards, interpolated."""
    above = signal >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, signal, moment, level=HALF_SUPPLY):
    """'high' or 'low' for the logic level of `signal` at `moment`."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return "high" if np.interp(moment, time, signal) >= level else "low"


def span(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start:.6g} and {stop:.6g} s")
    return signal[inside].min(), signal[inside].max()


def vm_transition(folder, plot=True):
    time, w = read_named(folder / "buffer_vm.txt", VM_NAMES)
    rises = edges(time, w["fill"], rising=True)
    later = rises[rises > 400e-6]  # one transition well after the fast RRL phase
    if len(later) == 0:
        raise MeasureError("fill never rises after 400 us in buffer_vm.txt")
    edge = later[0]
    low, high = span(time, w["vm"], edge - 2 * T, edge + 5 * T)
    print(f"vm across the transition at {edge * 1e6:.2f} us: {1e3 * low:.2f} to {1e3 * high:.2f} mV")
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        sel = (time > edge - 2 * T) & (time < edge + 5 * T)
        x = (time[sel] - edge) / T
        fig, (a0, ad, a1) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.2))
        a0.plot(x, 1e3 * w["vm"][sel])
        a0.set_ylabel("vm, mV")
        a0.set_title(f"vm across the chop transition at {edge * 1e6:.1f} us (buffer bench, tt, schematic)", fontsize=9)
        ad.plot(x, 1e3 * w["dump"][sel], color="tab:orange")
        ad.set_ylabel("dump, mV")
        for name, offset in (("phi1", 0), ("phi2", 2), ("fill", 4)):
            a1.plot(x, w[name][sel] / 1.8 + offset, label=name)
        a1.set_yticks([0.5, 2.5, 4.5], ["phi1", "phi2", "fill"])
        a1.set_xlabel("time from fill rising, T = 390.625 ns")
        fig.tight_layout()
        fig.savefig(OUT / "review_vm_transition.png", dpi=90)
    return edge, low, high


def rrl_release(folder, plot=True):
    time, w = read_named(folder / "residual_timing.txt", TIMING_NAMES)
    reset = {name: level_at(time, w[name], 5 * T) for name in TIMING_NAMES[:6]}
    print("timing outputs at 5 T, in reset: " + ", ".join(f"{n} {v}" for n, v in reset.items()))
    falls = edges(time, w["rrl_fast"], rising=False)
    if len(falls) == 0:
        raise MeasureError("rrl_fast never falls in residual_timing.txt")
    fall = falls[-1]
    before = span(time, w["integrator"], fall - 25e-6, fall)
    after = span(time, w["integrator"], fall, fall + 25e-6)
    print(f"rrl_fast falls at {fall * 1e6:.2f} us; integrator 25 us before: {1e3 * before[0]:.3f} to "
          f"{1e3 * before[1]:.3f} mV, 25 us after: {1e3 * after[0]:.3f} to {1e3 * after[1]:.3f} mV")
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        sel = (time > fall - 60e-6) & (time < fall + 60e-6)
        fig, (a0, a1) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
        a0.plot(1e6 * time[sel], 1e3 * w["integrator"][sel])
        a0.set_ylabel("intp - intn, mV")
        a0.set_title(f"RRL integrator across the fall of rrl_fast at {fall * 1e6:.1f} us (residual bench, tt, schematic)", fontsize=9)
        a1.plot(1e6 * time[sel], w["rrl_fast"][sel], label="rrl_fast")
        a1.plot(1e6 * time[sel], w["fill"][sel] * 0.5, label="fill (half scale)")
        a1.set_xlabel("time, us")
        a1.legend(loc="best", fontsize=8)
        fig.tight_layout()
        fig.savefig(OUT / "review_rrl_release.png", dpi=90)
    return reset, fall, before, after


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    OUT.mkdir(exist_ok=True)
    try:
        vm_transition(Path(sys.argv[1]))
        rrl_release(Path(sys.argv[2]))
    except MeasureError as error:
        raise SystemExit(f"plot_review.py: {error}")
