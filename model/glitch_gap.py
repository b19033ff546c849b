#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import texfill_model  # noqa: E402
from blocks import ModelError  # noqa: E402


def header_from_deck(deck, target):
    """The corner's part of a signoff run deck: every line ahead of its cells include."""
    lines = Path(deck).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1].strip("'\"")).name == "cells.spice":
            Path(target).write_text("\n".join(lines[:number]) + "\n")
            return Path(target)
    raise ModelError(f"{deck}: no '.include cells.spice' line, so the corner's header cannot be read from it")


def existing(path):
    return path if path and Path(path).is_file() else None


def gap(folder, header=None, netlist=None):
    folder = Path(folder)
    try:
        transistors = measure.glitch(folder)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None

    # The header and netlist come from the options, then the environment, then the run folder.
    # A deck's run folder has no header file of its own, so its header is read from run.sp.
    netlist = netlist or existing(os.environ.get("SIGNOFF_NETLIST")) or folder / "cells.spice"
    header = header or existing(os.environ.get("SIGNOFF_HEADER"))
    if not header:
        (folder / "model_blocks").mkdir(exist_ok=True)
        header = header_from_deck(folder / "run.sp", folder / "model_blocks" / "header.spice")
    setup = blocks.Setup(folder, header, netlist)

    params = texfill_model.measure_parameters(setup, mismatch=False, corner=os.environ.get("SIGNOFF_CORNER", ""))
    (folder / "glitch_model_params.json").write_text(json.dumps(params))
    off, _ = texfill_model.glitch(params, False, params["eps_nominal"])
    on, _ = texfill_model.glitch(params, True, params["eps_nominal"])
    model_db = measure.improvement_db(off, on)
    signed = model_db - transistors["improvement_db"]
    return {
        "transistor_off_mv": transistors["off_uv"] * 1e-3,
        "transistor_on_mv": transistors["on_uv"] * 1e-3,
        "transistor_improvement_db": transistors["improvement_db"],
        "model_off_mv": off * 1e3,
        "model_on_mv": on * 1e3,
        "model_improvement_db": model_db,
        "gap_signed_db": signed,
        "gap_db": abs(signed),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="glitch_gap.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding glitch_out.txt")
    parser.add_argument("--header", help="the corner's header (default $SIGNOFF_HEADER, else taken from run.sp)")
    parser.add_argument("--netlist", help="the cells (default $SIGNOFF_NETLIST, else cells.spice in the folder)")
    arguments = parser.parse_args(argv[1:])
    try:
        figures = gap(arguments.folder, arguments.header, arguments.netlist)
    except ModelError as error:
        print(f"glitch_gap.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"glitch_gap.py: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
