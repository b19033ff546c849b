"""Plots and readings for the design review table, from the buffer and residual benches.

Generator of doc/img/review_vm_transition.png and doc/img/review_rrl_release.png.
Usage: python3 doc/plot_review.py BUFFER_RUN_FOLDER RESIDUAL_RUN_FOLDER
The folders are the tt run folders of `signoff sim ... buffer` and `... residual`, which hold
buffer_vm.txt and residual_timing.txt. It also prints the level of every timing output in
reset (at 5 T, while rst_n is low) and the integrator voltage before and after rrl_fast falls.
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

T = 1 / 2.56e6  # clock period
OUT = Path(__file__).resolve().parent / "img"


def read_wrdata(path, names):
    """ngspice wrdata writes a time column before each vector; keep one time and the values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns for {names}, found {data.shape}")
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


def vm_transition(folder):
    w = read_wrdata(folder / "buffer_vm.txt", ["vm", "dump", "phi1", "phi2", "fill"])
    t = w["time"]
    rises = np.flatnonzero((w["fill"][:-1] < 0.9) & (w["fill"][1:] >= 0.9))
    edges = t[rises]
    edge = edges[edges > 400e-6][0]  # one transition well after the fast RRL phase
    sel = (t > edge - 2 * T) & (t < edge + 5 * T)
    x = (t[sel] - edge) / T
    fig, (a0, ad, a1) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.2))
    a0.plot(x, 1e3 * w["vm"][sel])
    a0.set_ylabel("vm, mV")
    a0.set_title(f"vm across the chop transition at {edge * 1e6:.1f} us (buffer bench, tt, schematic)", fontsize=9)
    ad.plot(x, 1e3 * w["dump"][sel], color="tab:orange")
    ad.set_ylabel("dump, mV")
    for name, off in (("phi1", 0), ("phi2", 2), ("fill", 4)):
        a1.plot(x, w[name][sel] / 1.8 + off, label=name)
    a1.set_yticks([0.5, 2.5, 4.5], ["phi1", "phi2", "fill"])
    a1.set_xlabel("time from fill rising, T = 390.625 ns")
    fig.tight_layout()
    fig.savefig(OUT / "review_vm_transition.png", dpi=90)
    vm = w["vm"][sel]
    print(f"vm across the transition at {edge * 1e6:.2f} us: {1e3 * vm.min():.2f} to {1e3 * vm.max():.2f} mV")


def rrl_release(folder):
    names = ["phi1", "phi2", "fill", "bias_en", "rrl_fast", "rrl_reset", "integrator"]
    w = read_wrdata(folder / "residual_timing.txt", names)
    t = w["time"]
    at = np.argmin(abs(t - 5 * T))
    print("timing outputs at 5 T, in reset: " + ", ".join(
        f"{n} {'high' if w[n][at] > 0.9 else 'low'}" for n in names[:6]))
    falls = np.flatnonzero((w["rrl_fast"][:-1] > 0.9) & (w["rrl_fast"][1:] <= 0.9))
    if len(falls) == 0:
        raise SystemExit("rrl_fast never falls in residual_timing.txt")
    tf = t[falls[-1]]
    sel = (t > tf - 60e-6) & (t < tf + 60e-6)
    fig, (a0, a1) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    a0.plot(1e6 * t[sel], 1e3 * w["integrator"][sel])
    a0.set_ylabel("intp - intn, mV")
    a0.set_title(f"RRL integrator across the fall of rrl_fast at {tf * 1e6:.1f} us (residual bench, tt, schematic)", fontsize=9)
    a1.plot(1e6 * t[sel], w["rrl_fast"][sel], label="rrl_fast")
    a1.plot(1e6 * t[sel], w["fill"][sel] * 0.5, label="fill (half scale)")
    a1.set_xlabel("time, us")
    a1.legend(loc="best", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "review_rrl_release.png", dpi=90)
    before = w["integrator"][(t > tf - 25e-6) & (t < tf)]
    after = w["integrator"][(t > tf) & (t < tf + 25e-6)]
    print(f"rrl_fast falls at {tf * 1e6:.2f} us; integrator 25 us before: {1e3 * before.min():.3f} to "
          f"{1e3 * before.max():.3f} mV, 25 us after: {1e3 * after.min():.3f} to {1e3 * after.max():.3f} mV")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    OUT.mkdir(exist_ok=True)
    vm_transition(Path(sys.argv[1]))
    rrl_release(Path(sys.argv[2]))
