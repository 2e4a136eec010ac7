cmp_cm: munco_cmp trip point against input common mode, kickback, current with en low
* (review R3, R10) At the corner's supply:
* 1. trip point of inp - inn, in mV, with thn = inn = cm and thp = cm + vthr, for cm = 0.1, 0.2,
*    0.3, 0.4, 0.55, 0.7, 0.9, 1.0, 1.1 and 1.2 V: trip_mv_cm100 ... trip_mv_cm1200 (vthr from
*    benches/vthr.spice, so trip - vthr is the systematic offset there). 0.1 V is the plan's
*    lowest common mode, at 1.62 V; 1.2 V is the highest the whole circuit holds: calibrate at
*    ss_hot on 1.98 V gives rep_mv = 1096 at the last decision before the PMOS pair's forward
*    body bias (signoff sim, commit bc1d2d6) and 1204 with it (commit 2a4fd5e's circuit with an
*    ideal well source, design notes). Bisection as in offset.sp: one decision a run (within 50 ns of clk's
*    rise; stricter than the circuit, where cmp_clk stays high for one 200 ns clock cycle),
*    nine halvings of vthr +- 40 mV (0.16 mV). A common mode where an end gives the wrong
*    q or a run makes no decision prints a line without a figure, saying so.
*    cm_nodecide: how many of these common modes gave no trip point; trip_span_mv: the greatest
*    less the least trip point over those that did. The input resistors are set to 1 Ohm here,
*    so that the sources are ideal.
* 2. kick_uv: inp and inn fed from ideal sources through 100 kOhm, each held by 1 pF to ground
*    (the detector's hold capacitors); the largest change of v(inp) - v(inn) from its value
*    before clk rises (the operating point), over the clk pulse and 100 ns after it, in uV; at cm = vcm, with
*    inp - inn 1 mV below and 1 mV above the threshold (the slowest decisions), the larger.
*    tdec_ns: clk's rise to the decision (the arm latch falling), the slower of the two.
* 3. ioff_na: mean supply current over 1 us with en low and clk still pulsing (transient, not
*    an operating point). ion_ua: the same with en high and clk low (the tail current, which
*    flows whenever en is high).
.param vcm=0.3
.include $ROOT/benches/vthr.spice
.csparam vcm={vcm}
.csparam thr={vthr}
.csparam vddc={vdd}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 200n 400n)
* inp, inn: sources behind rp, rn (1 Ohm for the trip point, 100 kOhm for the kickback), each
* node held by 1 pF; thp, thn ideal (E sources from rep in the system)
vp sp 0 dc {vcm+vthr}
rp sp inp 1
cp inp 0 1p
vn sn 0 {vcm}
rn sn inn 1
cn inn 0 1p
vtp thp 0 {vcm+vthr}
vtn thn 0 {vcm}
xc inp inn thp thn clk en q vdd 0 munco_cmp

.control
* ---- 1. trip point against common mode ----
* Step at most 100 ps here (25 ps in part 2, whose peak kick grew 4% at 100 ps): against 25 ps
* (this branch, all four corners) the same cm_nodecide, each trip point the same or one
* halving (0.156 mV) away, kick_uv and tdec_ns the same; 27-35 s of CPU a corner against 61-71.
save v(q) v(xc.armed)
setplot const
let ncm = 0
let nnod = 0
let trlo = 1e9
let trhi = -1e9
foreach cm 0.1 0.2 0.3 0.4 0.55 0.7 0.9 1.0 1.1 1.2
  setplot const
  let c = $cm
  let tag = floor(c*1000 + 0.5)
  let lo = thr - 0.04
  let hi = thr + 0.04
  let ok = 1
  let nodec = 0
  let vthp = c + thr
  alter vn dc = $&c
  alter vtn dc = $&c
  alter vtp dc = $&vthp
  let vpv = c + lo
  alter vp dc = $&vpv
  tran 0.05n 60n 0 100p
  if v(q)[length(v(q))-1] > vddc/2
    let const.ok = 0
  end
  if v(xc.armed)[length(v(q))-1] > vddc/2
    let const.nodec = const.nodec + 1
  end
  destroy all
  setplot const
  let vpv = c + hi
  alter vp dc = $&vpv
  tran 0.05n 60n 0 100p
  if v(q)[length(v(q))-1] < vddc/2
    let const.ok = 0
  end
  if v(xc.armed)[length(v(q))-1] > vddc/2
    let const.nodec = const.nodec + 1
  end
  destroy all
  setplot const
  if ok > 0
    repeat 9
      let mid = (lo + hi)/2
      let vpv = c + mid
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
    echo "cm $cm V: $&nodec runs made no decision within 50 ns, no trip point"
    let ok = 0
  end
  if ok > 0
    let trip = (lo + hi)/2*1000
    echo "trip_mv_cm$&tag = $&trip"
    if trip < const.trlo
      let const.trlo = trip
    end
    if trip > const.trhi
      let const.trhi = trip
    end
  else
    echo "cm $cm V: no trip point (an end of vthr +- 40 mV gave the wrong q, or no decision)"
    let const.nnod = const.nnod + 1
  end
end
setplot const
echo "cm_nodecide = $&nnod"
if trhi >= trlo
  let tspan = trhi - trlo
  echo "trip_span_mv = $&tspan"
end

* ---- 2. kickback on 1 pF holds, at vcm, 1 mV either side of the threshold ----
setplot const
alter rp = 100k
alter rn = 100k
alter vn dc = $&vcm
alter vtn dc = $&vcm
let vthp = vcm + thr
alter vtp dc = $&vthp
let vh = vddc/2
let kmax = 0
let tmax = 0
foreach dmv -1 1
  setplot const
  let vpv = vcm + thr + $dmv/1000
  alter vp dc = $&vpv
  save v(inp) v(inn) v(xc.armed)
  tran 0.05n 320n 0 25p
  let dk = v(inp) - v(inn)
  let ddk = abs(dk - dk[0])
  let kpk = vecmax(ddk)
  meas tran tdn when v(xc.armed)=$&vh fall=1
  let td = tdn - 10.1n
  if kpk > const.kmax
    let const.kmax = kpk
  end
  if td > const.tmax
    let const.tmax = td
  end
  destroy all
end
setplot const
let kuv = kmax*1e6
let tns = tmax*1e9
echo "kick_uv = $&kuv"
echo "tdec_ns = $&tns"

* ---- 3. supply current, en low (clk pulsing) and en high (clk low) ----
alter ven dc = 0
alter @vclk[pulse] = [ 0 $&vddc 10n 0.2n 0.2n 100n 200n ]
save i(vdd)
tran 1n 2u 1u
let qs = integ(i(vdd))
let ina = -qs[length(qs)-1]/(time[length(time)-1] - time[0])*1e9
echo "ioff_na = $&ina"
destroy all
setplot const
alter ven dc = $&vddc
alter @vclk[pulse] = [ 0 $&vddc 10u 0.2n 0.2n 100n 200n ]
save i(vdd)
tran 1n 2u 1u
let qs = integ(i(vdd))
let iua = -qs[length(qs)-1]/(time[length(time)-1] - time[0])*1e6
echo "ion_ua = $&iua"
.endc
.end
