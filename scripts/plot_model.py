"""Plots of the model bench for the datasheet (generator of docs/model_amplitude.png and
docs/carrier_vtune.png).

Usage: python scripts/plot_model.py RUN_DIR OUT_DIR
RUN_DIR holds signoff's run folders of the bench `model`, one a corner (RUN_DIR/<corner>*/fit/
fit.json, written by model/fit.py). Plots:
  model_amplitude.png  differential amplitude against tail code at trim 3, Vtune 0.9 V: the
                       core's (extracted, the fit's amp bench, the end of each code's last
                       400 ns hold, after its calibration-like history) as circles, the model's
                       on the same code sequence as crosses, one colour a corner
  carrier_vtune.png    carrier against Vtune for each trim code at tt: the core's small-signal
                       resonance (.ac, code 0) as points, the model's carrier as lines
"""
import glob
import json
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import fit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def load(run_dir):
    out = {}
    for c in CORNERS:
        hits = sorted(glob.glob(os.path.join(run_dir, c + "*", "fit", "fit.json")))
        if not hits:
            raise SystemExit("plot_model: no fit.json for %s under %s" % (c, run_dir))
        with open(hits[0]) as f:
            out[c] = json.load(f)
    return out


def main():
    run_dir, out_dir = sys.argv[1], sys.argv[2]
    runs = load(run_dir)
    plt.figure(figsize=(6.4, 4.2))
    for c, d in runs.items():
        p = d["params"]
        # the last hold of each code in the fit's amp bench (after its calibration-like
        # history): the core's amplitude and the model's on the same code sequence
        last = {}
        for s in p["steady"]:
            last[s["code"]] = (s["amp_tran"], s["amp_model"])
        codes = sorted(last)
        line, = plt.plot(codes, [last[k][1] * 1e3 for k in codes], "-x", label="%s model" % c)
        plt.plot(codes, [last[k][0] * 1e3 for k in codes], "o", mfc="none",
                 color=line.get_color(), label="%s core" % c)
    plt.xlim(5, 20)
    plt.ylim(0, 600)
    plt.xlabel("tail code")
    plt.ylabel("differential peak amplitude (mV)")
    plt.title("amplitude against code, trim 3, Vtune 0.9 V")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=7, ncol=2)
    plt.tight_layout()
    plt.savefig(os.path.join(out_dir, "model_amplitude.png"), dpi=90)

    plt.figure(figsize=(6.4, 4.2))
    d = runs["tt"]
    p = d["params"]
    vt = np.linspace(0.3, 1.5, 61)
    for trim in range(8):
        pts = [r for r in d["data"]["ac"]["trim_vtune"] if r["trim"] == trim]
        fm = [1 / (2 * math.pi * math.sqrt(fit.LCOIL * fit.cd_model(p, trim, v))) / 1e6
              for v in vt]
        line, = plt.plot(vt, fm, "-", label="trim %d" % trim)
        plt.plot([r["vtune"] for r in pts], [r["f0"] / 1e6 for r in pts], "o",
                 color=line.get_color(), ms=3)
    plt.axhline(433.92, color="k", lw=0.8, ls="--")
    plt.xlabel("Vtune (V)")
    plt.ylabel("carrier (MHz)")
    plt.title("carrier against Vtune, tt (points: core .ac; lines: model)")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=7, ncol=2)
    plt.tight_layout()
    plt.savefig(os.path.join(out_dir, "carrier_vtune.png"), dpi=90)


if __name__ == "__main__":
    main()
