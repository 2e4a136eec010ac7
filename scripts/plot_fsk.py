"""The carrier and the amplitude against Vtune at the calibrated code, from the fsk bench at
the four corners (generator of docs/fsk_vtune.png).

Usage: python scripts/plot_fsk.py RUN_DIR OUT_PNG
RUN_DIR is a `signoff sim ... fsk --out DIR` folder (or signoff run's build/signoff/munco): the
figures are read from each corner's log, RUN_DIR/spec/fsk/<corner>*/run.log, as the deck
prints them:
  f_mhz_vNN   carrier at each Vtune level of the walk (0.5 us after each 100 ns edge; zero
              crossings over whole periods), MHz
  amp_mv_vNN  mean cycle peak of v(tankp) - v(tankn) at that level, mV
  final_code  the calibrated tail code, in the legend
Levels NN: 03, 06, 085, 09, 095, 12, 15 (Vtune 0.3 ... 1.5 V). A corner without its log, or a
log without every figure, stops the script: nothing is drawn from a partial run.
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LEVELS = {"03": 0.3, "06": 0.6, "085": 0.85, "09": 0.9, "095": 0.95, "12": 1.2, "15": 1.5}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def load(run_dir, corner):
    # the corner's own run: its folder is named after the corner alone or with --at values
    hits = sorted(glob.glob(os.path.join(run_dir, "spec", "fsk", corner, "run.log")) +
                  glob.glob(os.path.join(run_dir, "spec", "fsk", corner + "_*", "run.log")))
    if not hits:
        raise SystemExit("plot_fsk: no fsk run.log for %s under %s" % (corner, run_dir))
    figs = {}
    with open(hits[0]) as f:
        for line in f:
            m = FIGURE.match(line.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    need = ["final_code"] + ["f_mhz_v" + k for k in LEVELS] + ["amp_mv_v" + k for k in LEVELS]
    missing = [k for k in need if k not in figs]
    if missing:
        raise SystemExit("plot_fsk: %s lacks %s" % (hits[0], ", ".join(missing)))
    return figs


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_fsk.py RUN_DIR OUT_PNG")
    run_dir, out_png = sys.argv[1], sys.argv[2]
    runs = {c: load(run_dir, c) for c in CORNERS}
    order = sorted(LEVELS, key=LEVELS.get)
    vt = [LEVELS[k] for k in order]
    fig, (ax_f, ax_a) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for c in CORNERS:
        d = runs[c]
        label = "%s, code %d" % (c, int(d["final_code"]))
        line, = ax_f.plot(vt, [d["f_mhz_v" + k] for k in order], "-o", ms=3, label=label)
        ax_a.plot(vt, [d["amp_mv_v" + k] for k in order], "-o", ms=3, color=line.get_color(),
                  label=label)
    ax_f.axhline(433.92, color="k", lw=0.8, ls="--")
    ax_f.set_xlabel("Vtune (V)")
    ax_f.set_ylabel("carrier (MHz)")
    ax_f.set_title("carrier, trim 3", fontsize=9)
    ax_a.axhspan(150, 600, color="g", alpha=0.06)
    ax_a.set_ylim(0, 650)
    ax_a.set_xlabel("Vtune (V)")
    ax_a.set_ylabel("mean cycle peak (mV)")
    ax_a.set_title("differential amplitude (limits 150-600 mV)", fontsize=9)
    for ax in (ax_f, ax_a):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


if __name__ == "__main__":
    main()
