* munco bench threshold: the one definition of vthr (review R15). Every deck that applies the
* threshold (thn = v(rep), thp = v(rep) + vthr) includes this file: calibrate, offset, detcmp,
* cmp_cm and envdet_mm, and the model's commands (model/fit.py reads it).
* Value, chosen for the yield's corners (review R21). At 26.7 mV (the detector's env - rep at
* 150 mV at tt) the slow cold corner tripped lowest, near 138 mV (model fit at ss_cold), and
* its calibration's trial at code 8 read 136 mV, 2.7% under that trip: a decision on a knife's
* edge. 29 mV raises every trip by about 5% (model fits at tt, ss_cold and ss_hot, commit
* 72a6511: 157, 145 and 172 mV) and leaves each corner's trip about 5% or more from the nearest
* code's amplitude in the calibration there (tt: 149 and 190 mV, ss_cold 136 and 175 mV, ss_hot
* 135 and about 180 mV), while the yield's worst corner, ss_cold, still trips below 150 mV:
* with its measured spread, 3 sigma low, the search stops one code lower and the hold (code
* c* + 2) stays above 200 mV (the yield bench, review R21). detcmp_trip is re-centred on the
* new trip point at tt.
.param vthr=29m
