"""Running ngspice for the model's command benches: one deck, one batch process, one thread.

Every deck is written into the run folder and run there, so that its outputs (wrdata files,
logs) stay in that folder; nothing is shared between benches or cached. A run that exits
non-zero, prints an ngspice error, or lacks a figure that the caller expects raises RunError,
so the command bench exits non-zero and prints no figure from it.
"""
import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "munco_vco.osdi")
COSIM = os.path.join(ROOT, "build", "cosim", "munco_cal_cosim.so")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")
ERRORS = re.compile(r"^\s*(error|.*\berror:|.*\bfatal\b|doAnalyses: |.*timestep too small"
                    r"|.*no such vector|.*measure .* failed)", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def signoff_env():
    """The corner's header and netlist, the run folder, supply and temperature (signoff's)."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise RunError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def write_spiceinit(folder, osdi=False):
    """One thread a run (toolchain notes); the model's compiled Verilog-A where it is used."""
    lines = ["set num_threads=1", "set ngbehavior=hs"]
    if osdi:
        if not os.path.isfile(OSDI):
            raise RunError("no compiled model %s: run `make model-osdi`" % OSDI)
        lines.append("osdi " + OSDI)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run(folder, name, text, expect=(), osdi=False):
    """Writes folder/name.sp, runs it, returns (figures, seconds). expect: figure names that
    must be printed (a missing one is a failure, never a zero)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, osdi)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=f,
                             stderr=subprocess.STDOUT)
    seconds = time.time() - t0
    figures, errors = {}, []
    with open(log) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
            elif ERRORS.match(line):
                errors.append(line.strip())
    if rc != 0:
        raise RunError("%s: ngspice exited %d (see %s)" % (name, rc, log))
    if errors:
        raise RunError("%s: %s (see %s)" % (name, errors[0], log))
    lost = [k for k in expect if k not in figures]
    if lost:
        raise RunError("%s: no figure %s (see %s)" % (name, ", ".join(lost), log))
    return figures, seconds


def read_columns(path, ncol):
    """wrdata text: pairs of (x, y) columns per vector; returns an array of shape (n, ncol)."""
    if not os.path.isfile(path):
        raise RunError("no data file %s" % path)
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise RunError("unparsed line in %s: %s" % (path, line.strip()))
    if not rows or any(len(r) != ncol for r in rows):
        raise RunError("%s: expected %d columns" % (path, ncol))
    import numpy as np
    return np.array(rows)
