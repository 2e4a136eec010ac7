* munco bench coil: the off-chip 47 nH tank inductor as a lumped model (not part of the chip).
* Q = 20 at 433.92 MHz as a series loss Rs = w*L/20; self-resonance 1.3 GHz from
* Cp = 1/((2*pi*1.3 GHz)^2 * 47 nH) = 0.319 pF across the coil (fixed, not scaled with lcoil).
* The tune row sets lcoil = 46.06n and 47.94n, the coil's +-2%.
.subckt munco_coil a b lcoil=47n
Lc a m {lcoil}
Rs m b {2*3.14159265*433.92e6*lcoil/20}
Cp a b 0.319p
.ends munco_coil
