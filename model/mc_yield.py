"""Bench yield: the specification's model Monte Carlo at one corner (ss_cold and ss_hot on
1.62 V), in one command:
  1. refit the envelope model at this corner (model/fit.py, nominal transistors);
  2. measure, with the project's own fixed seeds through the header (model/mismatch.py:
     `.param mc_mm_switch=1` and `.option seed`), the spread of the comparator's offset at
     rep's level, of the detector's env - rep at A = 150 mV at the tank's common mode, and of
     the DAC's bits (munco_dac's schematic: the merged extraction holds a bit's units in one
     device, one draw);
  3. draw N_SAMPLES samples (numpy, fixed seed) and run the whole calibration of each on the
     model, with the same FSM through d_cosim (model/calib.py): one small ngspice process a
     sample, about 0.2 s each, not the one process the plan asks for (design note 38).
A sample's parameters: comparator offset vos ~ N(mean, s_cmp); detector offset dos ~ N(0, s_det)
added to env - rep; each bit's current ibit_k (1 + d_k), d_k ~ N(0, s_k / mean_k). Each
measured sigma is taken at its 95% upper confidence bound for the number of samples that gave
it (chi-square, n - 1 degrees of freedom), so a short measure does not flatter the yield.
What the samples leave out: mismatch of the VCO pairs and of the tank (they move the threshold
code and the final code together), the trrandom tank noise (the model's floor is fixed).
A sample passes when fail stays low, done rises, the final code is at least its own
oscillation-threshold code (the lowest code whose small-signal Gm0 exceeds the tank's loss, from
its parameters and the model's equations) plus two, and the least hold amplitude is at least
150 mV (architecture, yield row).
Figures: pass_pct; samples; worst sample's hold amplitude and code margin; the sigmas used;
first_trial_misses: samples that end at code 17 or above, which only a first trial (code 16)
reading "does not clear" gives; at ss_cold and ss_hot code 16 holds about 400 mV, far above
the trip. It counted the faulty runs of the one-process loop (design note 38) and stays as a
check on the simulation.
"""
import json
import math
import os
import subprocess
import sys
import time

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"   # one thread, before numpy loads (model/fit.py says why)

import numpy as np  # noqa: E402
from scipy.stats import chi2  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402

N_SAMPLES = 500
N_MISMATCH = 50
SEEDS = {"ss_cold": (1101, 7301), "ss_hot": (1102, 7302)}   # (SPICE mismatch, numpy draws)
AMP_MIN = 0.150


def sigma_upper(s, n, conf=0.95):
    return s * math.sqrt((n - 1) / chi2.ppf(1 - conf, n - 1))


def measure_mismatch(env, folder, seed, vcm, vcmt):
    cmd = [sys.executable, os.path.join(spice.ROOT, "model", "mismatch.py"), "--out", folder,
           "--n", str(N_MISMATCH), "--seed", str(seed), "--vcm", "%.4f" % vcm,
           "--vcmt", "%.4f" % vcmt]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "mismatch.out"), "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    if rc != 0:
        raise spice.RunError("model/mismatch.py exited %d (see %s/mismatch.out)" % (rc, folder))
    with open(os.path.join(folder, "mismatch.json")) as f:
        return json.load(f)["figures"]


def main():
    env = spice.signoff_env()
    if env["corner"] not in SEEDS:
        raise spice.RunError("the yield has seeds for %s only" % ", ".join(SEEDS))
    seed_spice, seed_np = SEEDS[env["corner"]]
    top = env["dir"]
    t0 = time.time()
    p, data, _ = fit.fit_corner(os.path.join(top, "fit"))
    t1 = time.time()
    mm = measure_mismatch(env, os.path.join(top, "mismatch"), seed_spice,
                          data["det"]["rep_a150"], data["det"]["vcmt"])
    t2 = time.time()
    s_cmp = sigma_upper(mm["cmp_offset_sigma_mv"] * 1e-3, mm["n"])
    s_det = sigma_upper(mm["det_env_rep_sigma_mv"] * 1e-3, mm["n"])
    m_cmp = mm["cmp_offset_mean_mv"] * 1e-3
    s_bit = [sigma_upper(mm["dac_bit%d_sigma_ua" % k] / mm["dac_bit%d_mean_ua" % k],
                         mm["n"]) for k in range(5)]
    rng = np.random.default_rng(seed_np)
    samples, thr = [], []
    for _ in range(N_SAMPLES):
        d = rng.standard_normal(7)
        s = {"vos": m_cmp + s_cmp * d[5], "dos": s_det * d[6]}
        for k in range(5):
            s["ibit%d" % k] = p["ibit"][k] * (1 + s_bit[k] * d[k])
        q = dict(p, ibit=[s["ibit%d" % k] for k in range(5)])
        thr.append(fit.threshold_code(q))
        samples.append(s)
    res, msec = calib.run(os.path.join(top, "mc"), "yield_mc", p, env["vdd"], samples)
    t3 = time.time()
    passed, worst_amp, worst_margin, n_fail, n_undone, n_miss16 = 0, 1e9, 99, 0, 0, 0
    codes = []
    with open(os.path.join(top, "mc", "samples.csv"), "w") as f:
        f.write("k,vos_mv,dos_mv,ibit0_ua,ibit1_ua,ibit2_ua,ibit3_ua,ibit4_ua,thr_code,done,"
                "fail,code,amin_mv,pass\n")
        for k, (s, r, c_th) in enumerate(zip(samples, res, thr)):
            ok = (r["done"] > 0.5 and r["fail"] < 0.5 and r["code"] >= c_th + 2
                  and r["amin"] >= AMP_MIN)
            if r["done"] < 0.5:
                n_undone += 1
            elif r["fail"] > 0.5:
                n_fail += 1
            else:
                codes.append(r["code"])
                n_miss16 += r["code"] >= 17
                worst_amp = min(worst_amp, r["amin"])
                worst_margin = min(worst_margin, r["code"] - c_th)
            passed += ok
            f.write("%d,%.4f,%.4f,%s,%d,%d,%d,%s,%s,%d\n" % (
                k, s["vos"] * 1e3, s["dos"] * 1e3,
                ",".join("%.4f" % (s["ibit%d" % b] * 1e6) for b in range(5)), c_th,
                r["done"], r.get("fail", -1), "%d" % r["code"] if "code" in r else "",
                "%.2f" % (r["amin"] * 1e3) if "amin" in r else "", ok))
    print("pass_pct = %.4g" % (100.0 * passed / N_SAMPLES))
    print("samples = %d" % N_SAMPLES)
    print("failed_samples = %d" % (N_SAMPLES - passed))
    print("fail_flag_samples = %d" % n_fail)
    print("undone_samples = %d" % n_undone)
    print("worst_amp_mv = %.4g" % (worst_amp * 1e3))
    print("worst_code_margin = %d" % worst_margin)
    print("code_min = %d" % min(codes))
    print("code_max = %d" % max(codes))
    print("thr_code_nominal = %d" % fit.threshold_code(p))
    print("first_trial_misses = %d" % n_miss16)
    print("sigma_cmp_mv = %.4g" % (s_cmp * 1e3))
    print("sigma_det_mv = %.4g" % (s_det * 1e3))
    for k in range(5):
        print("sigma_bit%d_pct = %.4g" % (k, 100 * s_bit[k]))
    print("fit_s = %.1f" % (t1 - t0))
    print("mismatch_s = %.1f" % (t2 - t1))
    print("mc_s = %.1f" % (t3 - t2))


if __name__ == "__main__":
    try:
        main()
    except spice.RunError as e:
        print("yield: %s" % e)
        sys.exit(1)
