* munco bench threshold: the one definition of vthr (review R15). Every deck that applies the
* threshold (thn = v(rep), thp = v(rep) + vthr) includes this file: calibrate, offset, detcmp,
* cmp_cm and envdet_mm; the model and yield commands will too.
* Value: the detector's env - rep at a 150 mV differential peak, envdet_curve at tt
* (env_rep_mv_a150 = 26.7 mV; 26.74 mV in signoff sim at commit bc1d2d6), so that the detector
* and an ideal comparator trip at 150 mV at tt. Review R21 asks that it be chosen again for the yield's worst corner with the measured
* spread (envdet_mm, offset at ss_cold and ss_hot, dac_mm).
.param vthr=26.7m
