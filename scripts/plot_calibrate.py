#!/usr/bin/env python3
"""Plot a calibrate run: the tank's differential voltage, the DAC code, done and en.

Usage: plot_calibrate.py RUN_FOLDER_OR_PARENT OUT.png

Reads calibrate.raw, the binary ngspice raw file that benches/calibrate.sp writes in its run
folder (the newest one under the folder given), and writes a small PNG for the docs.
"""
import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    """Return {name: array} from an ngspice binary raw file with real data."""
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.index(marker)
    header = data[:at].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1])
    if nvars is None or npoints is None or len(names) != nvars:
        raise SystemExit(f"{path}: unreadable raw header")
    body = np.frombuffer(data[at + len(marker):], dtype="<f8", count=nvars * npoints)
    body = body.reshape(npoints, nvars)
    return {name: body[:, i] for i, name in enumerate(names)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    where, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    raws = sorted(where.rglob("calibrate.raw"), key=lambda p: p.stat().st_mtime)
    if not raws:
        raise SystemExit(f"no calibrate.raw under {where}: run the calibrate bench first")
    raw = raws[-1]
    v = read_raw(raw)
    t = v["time"] * 1e6
    vd = v["vd"] * 1e3
    code = v["code"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1.4]})
    a1.plot(t, vd, lw=0.3, color="tab:blue")
    a1.set_ylabel("v(tankp) - v(tankn) / mV")
    a1.set_title(f"munco calibrate ({raw.parent.name})", fontsize=9)
    a1.grid(alpha=0.3)
    a2.plot(t, code, color="tab:red", lw=1, label="DAC code")
    a2.set_ylabel("code")
    a2.set_xlabel("time / us")
    a2b = a2.twinx()
    a2b.plot(t, v["v(done)"], color="k", lw=0.8, label="done")
    a2b.plot(t, v["v(en)"], color="tab:green", lw=0.8, ls="--", label="en")
    a2b.set_ylabel("V")
    a2.legend(loc="upper left", fontsize=7)
    a2b.legend(loc="center left", fontsize=7)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"wrote {out} from {raw}")


if __name__ == "__main__":
    main()
