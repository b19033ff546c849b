import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|fatal error|simulation\(s\) aborted|Timestep too small|doAnalyses:", re.MULTILINE)
MISMATCH_SAMPLES = 8

# The start-up lines signoff gives its own ngspice runs, for runs made outside signoff. Without
# ng_nomodcheck the kit's pfet in the bias start-up stops ngspice at ss_cold and ff_hot (Pclm).
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class ModelError(Exception):
    pass


class Setup:
    """Where the block simulations of one corner run, and what they include."""

    def __init__(self, folder, header, netlist, root=ROOT):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")

    @classmethod
    def from_environment(cls, folder=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{' and '.join(missing)} not set; the model's block simulations need the corner's header and netlist")
        folder = folder or os.environ.get("SIGNOFF_DIR") or "."
        return cls(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


# DECKS
def mismatch_header(header, seed, target):
    """A copy of the corner's header with mismatch on and the given seed."""
    text = Path(header).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=.*$", re.MULTILINE | re.IGNORECASE)
    seed_line = re.compile(r"^\.option\s+seed\s*=.*$", re.MULTILINE | re.IGNORECASE)
    if not switch.search(text) or not seed_line.search(text):
        raise ModelError(f"{header}: no MC_MM_SWITCH parameter or seed option to set for a mismatch sample")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = seed_line.sub(f".option seed={seed}", text)
    Path(target).write_text(text)
    return Path(target)


def prepare(deck, setup, name, header=None):
    """Copy a deck into its own run folder with the header, netlist and root filled in."""
    source = DECKS / deck
    text = source.read_text()
    for marker in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if marker not in text:
            raise ModelError(f"{source}: the deck does not include {marker}")
    folder = setup.folder / "model_blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    text = text.replace("$SIGNOFF_HEADER", str(Path(header or setup.header).resolve()))
    text = text.replace("$SIGNOFF_NETLIST", str(setup.netlist.resolve()))
    text = text.replace("$ROOT", str(setup.root.resolve()))
    (folder / "run.sp").write_text(text)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return folder


def run(deck, setup, name, header=None):
    """Run one deck with ngspice and return its figures; any failure raises ModelError."""
    folder = prepare(deck, setup, name, header)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{deck} ({name}): ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0].strip()
        raise ModelError(f"{deck} ({name}): ngspice reported '{line}', see {folder / 'run.log'}")
    return folder, parse_figures(text, f"{deck} ({name})")


# FIGURES AND WAVEFORMS
def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{source}: {name} is printed as '{word}', not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is printed as {word}")
        figures[name] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no line for {', '.join(missing)}")
    return [figures[name] for name in names]


def read_wrdata(path, vectors):
    """Time and values of a wrdata file of `vectors` (time, value) pairs."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"{path}: missing or empty waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[1] != 2 * vectors:
        raise ModelError(f"{path}: {table.shape[1]} columns where {2 * vectors} were expected")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: the waveform holds nan or inf")
    return table[:, 0], table[:, 1::2]
