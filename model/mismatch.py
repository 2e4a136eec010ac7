#!/usr/bin/env python3
"""munco mismatch: the spread of the comparator's offset, the detector's env - rep and the tail
DAC's bit currents, from seeded mismatch samples, many instances a deck.

Usage (a command bench, or by hand with the two variables set):
    python model/mismatch.py --out DIR --n N --seed S --vcm V --vcmt V [--only cmp,det,dac]

Reads $SIGNOFF_HEADER (models, corner, temperature, .param vdd) and $SIGNOFF_NETLIST (the cells
munco_core, munco_envdet and munco_cmp as signoff gives them), writes its decks in DIR and runs
ngspice on them in batch, one process at a time, one thread each (DIR/.spiceinit). Writes
DIR/mismatch.json with every sample and prints "name = number" lines. Any failed run, missing
measure, unparsed line or undecided comparator makes it exit non-zero, with no figure.

Mismatch: SKY130's models draw it per instance when .param mc_mm_switch=1 (copies made with m
share one draw), so each deck holds many instances of one cell, and each instance is one sample.
The draws are fixed by the deck's own .option seed. It stands before the header: ngspice keeps
the first seed it reads, and the header carries signoff's seed=1 (an own seed after the header
is read and ignored, measured on ngspice 45: the same draws for seeds 11, 12 and none).
A deck keeps its draws across alter and repeated analyses, which the bisection needs.

Parts (each a deck kind below; its comment block gives the method):
  cmp  munco_cmp at common mode vcm, threshold applied as benches/offset.sp does; offset (mV)
  det  munco_envdet on ideal antiphase sines around vcmt, env - rep at A = 150 and 165 mV
  dac  munco_dac's schematic (analog/munco_dac.spice), each bit's current alone, tail at 0.13 V
"""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
VTHR_FILE = ROOT / "benches" / "vthr.spice"     # the one threshold (review R15)
DAC_FILE = ROOT / "analog" / "munco_dac.spice"  # the DAC's schematic (review R17)

# ngspice start-up for every deck here: one thread (the toolchain notes), and the same
# compatibility and output settings as signoff's own runs, so the decks parse as its benches do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ---- comparator: bisection of each instance's input ----
# Range of d = (inp - inn) - vthr: +-25.6 mV is +-8.6 sigma of the 2.97 mV measured at ss_cold
# (offset, CI check of 6b55582). Nine halvings of its 51.2 mV leave 0.1 mV, offset to +-0.05 mV.
# The ends are not simulated: an instance whose nine decisions all agree has its trip point at
# or beyond an end, and fails; any other has both ends of its last interval confirmed by its own
# decisions.
CMP_HALF_RANGE_MV = 25.6
CMP_HALVINGS = 9
# clk low for 2 ns (reset, which the operating point already is, clk low), then high for one
# decision. The decision comes 18-19 ns after the rise at ss_cold (vcm 0.37 V) and 28-29 ns at
# ss_hot (vcm 0.86 V), 1.62 V, 3 to 0.03 mV from the trip point. A run ends 48 ns after the
# rise (offset.sp: 90 ns); an instance still armed then made no decision, and fails.
CMP_T_CLK = 2e-9
CMP_T_END = 50e-9
# Later runs end 8 ns after the latest decision of the run before (at most CMP_T_END): nearer
# the trip point a decision comes later by about 0.5 ns a decade of input (3 to 0.03 mV above),
# so 8 ns covers an input some 1e-16 V from the trip point; a later decision fails as above.
CMP_MARGIN = 8e-9
# step at most 100 ps (offset.sp: 25 ps): with fifteen halvings (0.8 uV) the trip points of
# the same four instances at ss_cold moved by at most 5 uV from 25 to 100 ps (11 uV at 200 ps,
# 0.4 mV at 500 ps), and the run is three times shorter
CMP_TMAX = 100e-12

# ---- detector: the FSM's timing, as envdet_mm.sp ----
DET_AMPS_MV = (150.0, 165.0)
DET_FC = 433.92e6
DET_T_DEC = 1.4e-6       # rst high to 200 ns, decision at 1.4 us
DET_PERIODS = 5          # env - rep averaged over the last five carrier periods before it
# step at most 200 ps (11.5 points a carrier period) against envdet_mm's 40 ps: env - rep of
# the same three instances at ss_cold, A = 150 mV, moved by at most 1.5 uV (40, 80, 120, 200,
# 300 ps tried), and the run is five times shorter
DET_TMAX = 200e-12

# ---- DAC: the tail held at 0.13 V as dac_mm.sp, each bit alone ----
DAC_VTAIL = 0.13
DAC_CODES = (0, 1, 2, 4, 8, 16)   # code 0's leakage is taken off each bit, as dac_mm's lsb_ua

# Instances a deck. Every SKY130 device keeps its own model card in ngspice (about 0.75 MB a
# device), and once a deck outgrows the processor's cache each device's evaluation slows: one
# deck of 50 comparators took 3.5 times one comparator's time per instance. Seconds per
# instance at ss_cold, the whole part (parse and every run) on one core:
#   cmp  decks of 1, 5, 10, 20: 3.3, 3.1, 4.0, 5.9 s (runs to 50 ns, before the runs' ends moved)
#   det  decks of 1, 5, 10, 25: 1.8, 1.5, 1.35, 2.4 s
# The DAC's .op runs are short at any size (25 instances, 4 s a deck). So the N samples are
# split into decks of at most this many, each deck with its own seed.
BATCH = {"cmp": 5, "det": 10, "dac": 25}
PART_NO = {"cmp": 1, "det": 2, "dac": 3}

FIG_RE = re.compile(r"^(mm_\w+) = (.*)$")
BAD_RE = re.compile(r"error|fatal|abort|too small|singular|not converge|failed|cannot",
                    re.IGNORECASE)


class Failure(Exception):
    """A run or a measure that gives no figure."""


def header_value(header_text, name):
    """The number of `.param NAME=...` or `.temp ...` in the header."""
    if name == "temp":
        m = re.search(r"^\.temp\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    else:
        m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header_text,
                      re.MULTILINE | re.IGNORECASE)
    if not m:
        raise Failure(f"header has no {name}")
    return float(m.group(1))


def deck_seed(seed, part, batch):
    """Each deck its own seed, fixed by the command's --seed."""
    return 1000 * seed + 100 * PART_NO[part] + batch


def run_deck(out, name, text):
    """Write DIR/name.sp, run ngspice in batch in DIR, return {figure: [numbers]}."""
    deck = out / f"{name}.sp"
    log = out / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=out, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    figs = {}
    for line in log.read_text(errors="replace").splitlines():
        s = line.strip().strip('"')
        if s.startswith("mm_"):
            m = FIG_RE.match(s)
            try:
                vals = [float(v) for v in m.group(2).split()] if m else []
            except ValueError:
                vals = []
            if not vals or not all(math.isfinite(v) for v in vals):
                raise Failure(f"{log}: unparsed line: {s}")
            figs.setdefault(m.group(1), []).append(vals)
        elif BAD_RE.search(s):
            if re.search(r"measure\s+td\d+", s):
                s += " (a comparator instance made no decision before the run's end)"
            raise Failure(f"{log}: {s}")
    if rc != 0:
        raise Failure(f"{log}: ngspice exit status {rc}")
    return figs


def deck_head(title, seed, header, includes):
    lines = [title,
             "* seed first: ngspice keeps the first .option seed it reads (the header has one)",
             f".option seed={seed}",
             f".include {header}",
             "* mismatch on, after the header's mc_mm_switch=0",
             ".param mc_mm_switch=1"]
    lines += [f".include {p}" for p in includes]
    return "\n".join(lines) + "\n"


def ix(name, i, n):
    """Element i of a vector of length n in ngspice's control language (one element is a scalar,
    which takes no index)."""
    return name if n == 1 else f"{name}[{i}]"


def one(figs, key, n):
    """The single vector printed as key, of length n."""
    if key not in figs or len(figs[key]) != 1 or len(figs[key][0]) != n:
        raise Failure(f"missing or short figure {key}")
    return np.array(figs[key][0])


# ---------------------------------------------------------------------------------------------
# comparator
# ---------------------------------------------------------------------------------------------
def cmp_deck(k, n, seed, header, netlist, vcm):
    """n munco_cmp instances, each inp on its own source; a bisection of d over CMP_HALVINGS runs.

    inn = thn = vcm and thp = vcm + vthr are shared ideal sources (no instance's kick reaches
    another); instance i sees inp = vcm + vthr + d_i, d_i from its series source vd_i. Each run
    is one decision from reset, and prints every instance's d, final q and final armed (armed
    low: a decision was made); the deck moves lo or hi of each instance by its q, and the
    script judges every decision from the printed values.
    """
    t = deck_head(f"munco mismatch: comparator offsets, deck {k}, {n} instances", seed, header,
                  [netlist, VTHR_FILE])
    t += f"""
.param vcm={vcm}
.csparam vddc={{vdd}}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* clk low (reset), then high for 200 ns: one decision a run
vclk clk 0 pulse(0 {{vdd}} {CMP_T_CLK * 1e9:g}n 0.2n 0.2n 200n 400n)
vn inn 0 {{vcm}}
vtp thp 0 {{vcm+vthr}}
vtn thn 0 {{vcm}}
* the threshold's level; each instance adds its own d on top
vb inpb 0 {{vcm+vthr}}
"""
    for i in range(n):
        t += f"vd{i} inp{i} inpb dc 0\n"
        t += f"xc{i} inp{i} inn thp thn clk en q{i} vdd 0 munco_cmp\n"
    t += "\n.control\n"
    t += "save " + " ".join(f"v(q{i}) v(xc{i}.armed)" for i in range(n)) + "\n"
    t += f"""* lo, hi: each instance's interval of d (V); tend: the run's end, at first
* {CMP_T_END * 1e9:g} ns, then the last run's latest decision plus {CMP_MARGIN * 1e9:g} ns
setplot const
let lo = vector({n})*0 - {CMP_HALF_RANGE_MV / 1000}
let hi = vector({n})*0 + {CMP_HALF_RANGE_MV / 1000}
let qn = vector({n})*0
let an = vector({n})*0
let tl = 0
let tend = {CMP_T_END}
let vh = vddc/2
repeat {CMP_HALVINGS}
  setplot const
  let mid = (lo + hi)/2
  let dmv = mid*1000
  let tns = tend*1e9
  echo mm_cmp_tend_ns = $&tns
  echo mm_cmp_d_mv = $&dmv
"""
    for i in range(n):
        t += f"  let m = {ix('mid', i, n)}\n  alter vd{i} dc = $&m\n"
    t += f"  tran 0.05n $&tend 0 {CMP_TMAX * 1e12:g}p\n"
    t += "  * final q and armed, and the time armed fell (the decision), of each instance\n"
    t += f"  let qf = vector({n})*0\n  let af = vector({n})*0\n  let tf = vector({n})*0\n"
    for i in range(n):
        t += f"  let {ix('qf', i, n)} = v(q{i})[length(v(q{i}))-1]\n"
        t += f"  let {ix('af', i, n)} = v(xc{i}.armed)[length(v(q{i}))-1]\n"
        t += f"  meas tran td{i} when v(xc{i}.armed)=$&vh fall=1\n"
        t += f"  let {ix('tf', i, n)} = td{i}\n"
    t += f"""  let const.qn = qf
  let const.an = af
  let const.tl = vecmax(tf)
  let tfns = tf*1e9
  echo mm_cmp_td_ns = $&tfns
  destroy all
  setplot const
  echo mm_cmp_q = $&qn
  echo mm_cmp_armed = $&an
  * q high: the trip point is below d, so d becomes hi; else lo
  let qb = qn gt vh
  let hi = qb*mid + (1 - qb)*hi
  let lo = (1 - qb)*mid + qb*lo
  let tend = tl + {CMP_MARGIN}
  if tend > {CMP_T_END}
    let tend = {CMP_T_END}
  end
end
.endc
.end
"""
    return t


def cmp_judge(figs, n, vdd):
    """Every instance's offset (mV) from its decisions; fails on any undecided or unclear one."""
    keys = ("mm_cmp_d_mv", "mm_cmp_q", "mm_cmp_armed", "mm_cmp_td_ns")
    runs = [figs.get(k, []) for k in keys]
    if any(len(r) != CMP_HALVINGS for r in runs) or any(len(v) != n for r in runs for v in r):
        raise Failure("comparator deck printed the wrong number of runs or instances")
    d, q, armed, td = (np.array(r) for r in runs)     # [run, instance]
    if np.any(armed > 0.5 * vdd):
        bad = sorted(set(np.nonzero(armed > 0.5 * vdd)[1]))
        raise Failure(f"comparator instances {bad} made no decision within "
                      f"{(CMP_T_END - CMP_T_CLK) * 1e9:.0f} ns of clk")
    if np.any((q > 0.1 * vdd) & (q < 0.9 * vdd)):
        raise Failure("a comparator output is not a logic level after its decision")
    one_ = q > 0.5 * vdd
    offsets, lows, highs = [], [], []
    for i in range(n):
        d0 = d[~one_[:, i], i]
        d1 = d[one_[:, i], i]
        if d0.size == 0 or d1.size == 0:
            raise Failure(f"comparator instance {i}: trip point outside +-{CMP_HALF_RANGE_MV} mV")
        lo, hi = d0.max(), d1.min()
        if lo >= hi:
            raise Failure(f"comparator instance {i}: decisions not monotonic in the input")
        offsets.append((lo + hi) / 2)
        lows.append(lo)
        highs.append(hi)
    tend = np.array([v[0] for v in figs.get("mm_cmp_tend_ns", [])])
    return {"offset_mv": offsets, "trip_lo_mv": lows, "trip_hi_mv": highs,
            "d_mv": d.T.tolist(), "q": one_.T.astype(int).tolist(),
            "decision_ns": (td - CMP_T_CLK * 1e9).T.tolist(), "run_end_ns": tend.tolist()}


# ---------------------------------------------------------------------------------------------
# detector
# ---------------------------------------------------------------------------------------------
def det_deck(k, n, seed, header, netlist, vcmt):
    """n munco_envdet instances on one pair of ideal antiphase sines, run at each amplitude.

    The FSM's timing as envdet_mm.sp: rst high to 200 ns (the operating point is taken with rst
    high, so both holds start reset), the decision at 1.4 us; env - rep is the mean over the last
    five carrier periods before it. The amplitude changes by alter between the runs, so each
    instance keeps its draw: the same instance at 150 and 165 mV gives its slope.
    """
    t = deck_head(f"munco mismatch: detector env - rep, deck {k}, {n} instances", seed, header,
                  [netlist])
    a0 = DET_AMPS_MV[0] / 2000
    t += f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrst rst 0 PWL(0 {{vdd}} 200n {{vdd}} 201n 0)
* A = differential peak of tankp - tankn; each side swings A/2 about vcmt
vtp tankp 0 SIN({vcmt} {a0} {DET_FC / 1e6:g}meg 0 0 0)
vtn tankn 0 SIN({vcmt} {a0} {DET_FC / 1e6:g}meg 0 0 180)
"""
    for i in range(n):
        t += f"xd{i} tankp tankn rst en env{i} rep{i} vdd 0 munco_envdet\n"
    t += "\n.control\n"
    t += "save " + " ".join(f"v(env{i}) v(rep{i})" for i in range(n)) + "\n"
    t += f"let t2 = {DET_T_DEC}\nlet t1 = t2 - {DET_PERIODS}/{DET_FC:g}\n"
    for a in DET_AMPS_MV:
        ah = a / 2000
        tag = f"a{a:.0f}"
        t += f"* A = {a:.0f} mV\n"
        t += f"alter @vtp[sin] = [ {vcmt} {ah} {DET_FC:g} 0 0 0 ]\n"
        t += f"alter @vtn[sin] = [ {vcmt} {ah} {DET_FC:g} 0 0 180 ]\n"
        t += f"tran 20p {DET_T_DEC * 1e6:g}u 0 {DET_TMAX * 1e12:g}p\n"
        for i in range(n):
            t += f"let w = (v(env{i}) - v(rep{i}))*1e3\n"
            t += f"meas tran er{i} avg w from=$&t1 to=$&t2\n"
            t += f"let w = v(rep{i})*1e3\n"
            t += f"meas tran rp{i} avg w from=$&t1 to=$&t2\n"
            t += f"echo mm_det_{tag}_{i} = $&er{i} $&rp{i}\n"
        t += "destroy all\n"
    t += ".endc\n.end\n"
    return t


def det_judge(figs, n):
    out = {}
    for a in DET_AMPS_MV:
        tag = f"a{a:.0f}"
        vals = [figs.get(f"mm_det_{tag}_{i}") for i in range(n)]
        if any(v is None or len(v) != 1 or len(v[0]) != 2 for v in vals):
            raise Failure(f"detector: a measure at A = {a:.0f} mV is missing")
        out[f"env_rep_mv_{tag}"] = [v[0][0] for v in vals]
        out[f"rep_mv_{tag}"] = [v[0][1] for v in vals]
    e0 = np.array(out[f"env_rep_mv_a{DET_AMPS_MV[0]:.0f}"])
    e1 = np.array(out[f"env_rep_mv_a{DET_AMPS_MV[1]:.0f}"])
    out["slope"] = ((e1 - e0) / (DET_AMPS_MV[1] - DET_AMPS_MV[0])).tolist()
    return out


# ---------------------------------------------------------------------------------------------
# DAC
# ---------------------------------------------------------------------------------------------
def dac_deck(k, n, seed, header):
    """n munco_dac instances (schematic), each with its own 6 uA bias and its own tail source.

    The drawn core's merged extraction puts a bit's units in one device with m, which shares one
    draw, so the units' spread is measured on the schematic: its 31 units are separate
    instances. The tail is held at 0.13 V, the lowest level under the oscillating VCO at ss_cold
    (dac_mm.sp's reason). An .op at each code of DAC_CODES, d4..d0 shared.
    """
    t = deck_head(f"munco mismatch: DAC bit currents (munco_dac schematic), deck {k}, {n} "
                  "instances", seed, header, [DAC_FILE])
    t += f"""
.csparam vddc={{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
"""
    for i in range(n):
        t += f"* instance {i}: 6 uA bias from vdd, as on chip; tail held at {DAC_VTAIL} V\n"
        t += f"ib{i} vdd ibias{i} 6u\nvtl{i} tail{i} 0 {DAC_VTAIL}\n"
        t += f"xdac{i} tail{i} ibias{i} d4 d3 d2 d1 d0 en vdd 0 munco_dac\n"
    t += "\n.control\n"
    t += "save " + " ".join(f"i(vtl{i})" for i in range(n)) + "\n"
    for c in DAC_CODES:
        t += f"* code {c}\n"
        for b in range(5):
            t += f"alter vd{b} dc = {'$&vddc' if (c >> b) & 1 else 0}\n"
        t += "op\n"
        t += f"let iv = vector({n})*0\n"
        for i in range(n):
            t += f"let {ix('iv', i, n)} = -i(vtl{i})*1e6\n"
        t += f"echo mm_dac_c{c}_ua = $&iv\n"
        t += "destroy all\n"
    t += ".endc\n.end\n"
    return t


def dac_judge(figs, n):
    cur = {c: one(figs, f"mm_dac_c{c}_ua", n) for c in DAC_CODES}
    out = {f"i_ua_c{c}": cur[c].tolist() for c in DAC_CODES}
    for b in range(5):
        out[f"bit{b}_ua"] = (cur[1 << b] - cur[0]).tolist()
    return out


# ---------------------------------------------------------------------------------------------
def run_part(part, args, header, netlist, vdd):
    """All decks of one part; the samples of its decks, joined in instance order."""
    samples = {}
    seeds = []
    starts = range(0, args.n, BATCH[part])
    t0 = time.perf_counter()
    c0 = os.times()
    for k, s in enumerate(starts):
        m = min(BATCH[part], args.n - s)
        seed = deck_seed(args.seed, part, k)
        seeds.append(seed)
        if part == "cmp":
            figs = run_deck(args.out, f"mm_cmp_{k}", cmp_deck(k, m, seed, header, netlist,
                                                               args.vcm))
            res = cmp_judge(figs, m, vdd)
        elif part == "det":
            figs = run_deck(args.out, f"mm_det_{k}", det_deck(k, m, seed, header, netlist,
                                                               args.vcmt))
            res = det_judge(figs, m)
        else:
            figs = run_deck(args.out, f"mm_dac_{k}", dac_deck(k, m, seed, header))
            res = dac_judge(figs, m)
        for key, v in res.items():
            samples.setdefault(key, []).extend(v)
    c1 = os.times()
    wall = time.perf_counter() - t0
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    return samples, seeds, wall, cpu


def differ(name, x, nbatch, batch):
    """Fail unless the samples differ, within a deck and from deck to deck (seeds honoured)."""
    x = np.asarray(x, dtype=float)
    if x.size > 1 and np.ptp(x) == 0:
        raise Failure(f"{name}: all {x.size} samples are equal (no mismatch drawn)")
    if nbatch > 1:
        first = x[:batch]
        for k in range(1, nbatch):
            other = x[k * batch:(k + 1) * batch]
            if other.size == first.size and np.array_equal(other, first):
                raise Failure(f"{name}: deck {k} repeats deck 0's draws (seed not honoured)")


def sd(x):
    return float(np.std(x, ddof=1))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=pathlib.Path)
    ap.add_argument("--n", required=True, type=int)
    ap.add_argument("--seed", required=True, type=int)
    ap.add_argument("--vcm", required=True, type=float, help="comparator common mode (V)")
    ap.add_argument("--vcmt", required=True, type=float, help="tank common mode (V)")
    ap.add_argument("--only", default="cmp,det,dac")
    args = ap.parse_args()
    parts = list(dict.fromkeys(p for p in args.only.split(",") if p))
    if not parts or any(p not in BATCH for p in parts):
        ap.error("--only takes cmp, det, dac")
    if args.n < 2:
        ap.error("--n must be at least 2 (a spread needs two samples)")
    if args.n > 100 * min(BATCH.values()):
        ap.error(f"--n above {100 * min(BATCH.values())} would reuse another part's seeds")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("mismatch: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text(SPICEINIT)
    htext = pathlib.Path(header).read_text()
    try:
        vdd = header_value(htext, "vdd")
        temp = header_value(htext, "temp")
        result = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp,
                  "n": args.n, "seed": args.seed, "vcm": args.vcm, "vcmt": args.vcmt,
                  "sigma": "sample standard deviation (n - 1)"}
        figures = {"n": args.n}
        for part in parts:
            samples, seeds, wall, cpu = run_part(part, args, header, netlist, vdd)
            nb, b = len(seeds), BATCH[part]
            if part == "cmp":
                off = samples["offset_mv"]
                differ("cmp offset", off, nb, b)
                figures["cmp_offset_sigma_mv"] = sd(off)
                figures["cmp_offset_mean_mv"] = float(np.mean(off))
                # the latest decision after clk's rise, any instance, any run
                figures["cmp_decision_max_ns"] = float(np.max(samples["decision_ns"]))
                result["cmp"] = {"vcm": args.vcm, "resolution_mv": 2 * CMP_HALF_RANGE_MV
                                 / 2 ** CMP_HALVINGS, **samples}
            elif part == "det":
                er = samples[f"env_rep_mv_a{DET_AMPS_MV[0]:.0f}"]
                differ("det env - rep", er, nb, b)
                figures["det_env_rep_mean_mv"] = float(np.mean(er))
                figures["det_env_rep_sigma_mv"] = sd(er)
                figures["det_slope_mean"] = float(np.mean(samples["slope"]))
                figures["det_slope_sigma"] = sd(samples["slope"])
                result["det"] = {"vcmt": args.vcmt, "amps_mv": DET_AMPS_MV, **samples}
            else:
                for bit in range(5):
                    x = samples[f"bit{bit}_ua"]
                    differ(f"dac bit {bit}", x, nb, b)
                    figures[f"dac_bit{bit}_mean_ua"] = float(np.mean(x))
                    figures[f"dac_bit{bit}_sigma_ua"] = sd(x)
                result["dac"] = {"netlist": "munco_dac schematic (analog/munco_dac.spice), "
                                 "not the drawn core: its merged extraction puts a bit's units "
                                 "in one device with m, one draw",
                                 "vtail": DAC_VTAIL, **samples}
            result[part]["seeds"] = seeds
            result[part]["instances_a_deck"] = b
            result[part]["time_s"] = wall
            result[part]["cpu_s"] = cpu
            figures[f"{part}_time_s"] = wall
            figures[f"{part}_cpu_s"] = cpu
    except Failure as e:
        print(f"mismatch: {e}", file=sys.stderr)
        return 1
    result["figures"] = figures
    (args.out / "mismatch.json").write_text(json.dumps(result, indent=1))
    if "dac" in parts:
        print("# dac: munco_dac's schematic, not the drawn core (its merged extraction puts a "
              "bit's units in one device with m, one draw)")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
