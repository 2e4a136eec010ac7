* munco tank noise: the tank's differential noise conductance gn_tank, such that the one-sided
* short-circuit noise current density across tankp-tankn at the carrier is S_i = 4 k T gn_tank,
* with the pairs biased at code 12 (en high, trim 3, Vtune 0.9 V, the bench coil and the two
* 100 fF loads). benches/calibrate.sp sizes its seeded trrandom tank current from it at its own
* temperature; benches/tank_noise.sp compares it with its .noise figure at each corner
* (in_ratio, row noise_sizing: 0.7-1.4).
* Fit: S_i/(4 k T) from .noise (tank_noise.sp's gn_code12_us) was 1299 uS at tt, 1364 at ss_cold,
* 1148 at ss_hot and 1556 at ff_cold (`signoff sim signoff/munco.toml tank_noise --corner C` at
* each corner on the extracted core, circuits of commit 1240220, the bench of commit 0607b41,
* 2026-12-23; S_i does not depend on gn_tank); gn_tank is their geometric middle,
* sqrt(1148 * 1556) = 1337 uS, rounded: in_ratio 0.86-1.17 (-0.65 to +0.67 dB). The tank's
* loss (1/Rp = 355-439 uS at code 0) is 23-38% of each corner's gn, the pairs' channel noise
* the rest.
.param gn_tank = 1.34m

* munco_tank_noise: the seeded tank noise of the transient decks (calibrate and fsk, and the
* transistor calibrate that model_cal runs), so that a trial below threshold decays to the
* physical floor (about kT/C, 40 uV) and the next grows from there, not from 1e-12 V. One
* definition, placed across the tank (a, b).
* Source: a unit zero-order-hold Gaussian (trrandom type 2, step ts_noise, no delay: with any
* delay ngspice 45 never moves the source, design note 48) into 1 Ohm, scaled by a B-source at
* the run's own temperature (temper is not known to .param or to trrandom's arguments; a
* trrandom voltage source in place of the current and its 1 Ohm stopped calibrate at 802.5 ns,
* timestep too small, issue 11). Such a
* source has the one-sided density 2 sigma^2 Ts sinc^2(f Ts); sigma puts 4 k T gn_tank at the
* nominal carrier f_noise, the hold's sinc^2 loss (-2.86 dB at 433.92 MHz) put back:
*   sigma = sqrt(4 k T gn_tank / (2 Ts)) / sinc(f_noise Ts)
* 0.15 uA at 27 C. Over the carriers the decks meet (412-477 MHz: fsk's Vtune walk at every
* corner, calibrate's 425-464 MHz inside it) the density stays within +0.30 / -0.65 dB of the
* nominal; tank_noise.sp's in_ratio takes the density at its own f0 (code 12, Vtune 0.9 V).
* Step (review R32): every step is a breakpoint, after which ngspice shortens its next time step;
* at 0.0997 ns (issue 11) the steps tripled calibrate's time points. 0.9968427 ns is ten times
* longer, still 2.3 of them a carrier period (the sinc's first null stays at 1.003 GHz), and no
* divisor of 1 ns: over 30000 steps (30 us) no update lands within 1.6e-14 s of a multiple of
* 0.5 ns, where the clock's edges and the 1 ns XSPICE bridge events fall (calibrate's header:
* an analog point within 1e-22 s of a bridge event stopped a run).
.param ts_noise = 0.9968427n
.param f_noise = 433.92e6
.param sinc_noise = {sin(3.14159265358979*f_noise*ts_noise)/(3.14159265358979*f_noise*ts_noise)}
.subckt munco_tank_noise a b
inz 0 nz trrandom(2 {ts_noise} 0 1 0)
rnz nz 0 1
bnz a b i = {sqrt(4*1.380649e-23*gn_tank/(2*ts_noise))/sinc_noise}*sqrt(temper + 273.15)*v(nz)
.ends munco_tank_noise
