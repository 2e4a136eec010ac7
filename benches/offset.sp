offset: munco_cmp trip point against its threshold, by bisection (one decision a run)
* The comparator at the detector's common mode with the threshold applied as the system does
* (thn = rep, thp = rep + vthr; here rep = vcm): inn = thn = vcm, thp = vcm + vthr,
* inp = vcm + vd. Each run is one decision from reset, on a clk pulse like the FSM's (high for
* one 200 ns cycle); q after the decision says whether vd is above the trip point. Ten halvings
* of vthr +- 40 mV leave an interval of 0.078 mV: offset_mv = trip point - vthr, in mV, to
* +-0.04 mV. Both ends are checked first; if either gives the wrong q, or a run makes no
* decision, no figure is printed and the row fails.
* Mismatch: a run is one sample and keeps its draw across the runs of the bisection.
* Netlist: signoff's C-only extraction of the drawn munco_cmp (layout/munco_cmp.tcl), in which
* every finger is its own instance and draws its own mismatch (each input's two 6/5 um fingers
* of the cross-quad apart; the dummies too); the schematic until issue 12.
*
* vcm is a parameter; its default is the detector's common mode at 1.62 V and 27 C, where the
* locked row cmp_offset runs: calibrate at tt gives rep_mv = 827 at 1.8 V and 537 at 1.5 V, so
* about 0.65 V at 1.62 V. The project's rows at the slow corners set it with at = {vcm = ...}:
* 0.37 V at ss_cold and 0.86 V at ss_hot, calibrate's rep_mv at the last decision there
* (`signoff sim` of calibrate at each corner on the schematic of commit 2a4fd5e, the PMOS pair
* body-biased; before that bias, 0.56, 0.27 and 0.75 V). vthr is the threshold, from benches/vthr.spice (its one
* definition, review R15).
.param vcm=0.65
.include $ROOT/benches/vthr.spice
.csparam vcm={vcm}
.csparam thr={vthr}
.csparam vddc={vdd}

vdd vdd 0 {vdd}
ven en 0 {vdd}
* clk low for 10 ns (reset), then high for 200 ns; the decision takes a few ns
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 200n 400n)
vp inp 0 dc {vcm+vthr}
vn inn 0 {vcm}
vtp thp 0 {vcm+vthr}
vtn thn 0 {vcm}
xc inp inn thp thn clk en q vdd 0 munco_cmp

.control
save v(q) v(xc.armed)
* Step and length: clk rises at 10 ns and the decision comes 29.2-29.7 ns later in the slowest
* case, ss_hot at vcm 0.86 V on 1.62 V (every run of 5 mismatch samples, this branch, at 25 ps
* and at 100 ps); a run ends at 60 ns, 50 ns after clk's rise as in cmp_cm (it ended at 100
* ns). The step is at most 100 ps (it was 25 ps): the same offset_mv in all 5 samples to the
* last digit, and model/mismatch.py's 15-halving runs moved the trip point by at most 5 uV
* from 25 to 100 ps; a sample takes 2.8-4.2 s of CPU instead of 14-18 s. The decision and its
* self-timed reset last about 1 ns; with the default step (tstop/50) the whole of it fell
* between two time points (design note 10).
setplot const
let lo = thr - 0.04
let hi = thr + 0.04
let ok = 1
let nodec = 0
let qlo = 0
let qhi = 0
* end checks: q = 0 at the low end, 1 at the high end; armed low = a decision was made
let vpv = vcm + lo
alter vp dc = $&vpv
tran 0.05n 60n 0 100p
let const.qlo = v(q)[length(v(q))-1]
if v(xc.armed)[length(v(q))-1] > vddc/2
  let const.nodec = const.nodec + 1
end
destroy all
setplot const
let vpv = vcm + hi
alter vp dc = $&vpv
tran 0.05n 60n 0 100p
let const.qhi = v(q)[length(v(q))-1]
if v(xc.armed)[length(v(q))-1] > vddc/2
  let const.nodec = const.nodec + 1
end
destroy all
setplot const
if qlo > vddc/2
  echo "offset: q = 1 at vthr - 40 mV, trip point out of range"
  let ok = 0
end
if qhi < vddc/2
  echo "offset: q = 0 at vthr + 40 mV, trip point out of range"
  let ok = 0
end
if ok > 0
  repeat 10
    let mid = (lo + hi)/2
    let vpv = vcm + mid
    alter vp dc = $&vpv
    tran 0.05n 60n 0 100p
    let qe = v(q)[length(v(q))-1]
    if v(xc.armed)[length(v(q))-1] > vddc/2
      let const.nodec = const.nodec + 1
    end
    if qe > vddc/2
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    destroy all
    setplot const
  end
end
if nodec > 0
  echo "offset: $&nodec runs made no decision within 50 ns"
  let ok = 0
end
if ok > 0
  let off = ((lo + hi)/2 - thr)*1000
  echo "offset_mv = $&off"
end
.endc
.end
