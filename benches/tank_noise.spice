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
