* ----------------------------------------------------------------------------
* att_pi16.sp  16 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi16 in out lc gs gp vss

* shunt arms, 101.9 Ohm each
* All strips share one width. The sizer's 101.2 and 280.9 Ohm left the
* extracted bit 0.16 dB heavy at ss_cold and 0.20 dB at ss_cold_bcs, so both
* arms are trimmed for a weight 0.18 dB lighter, which centres it between
* the two sheets. The section sits above 50 Ohm, because its coil's
* substrate capacitance loads the output end.
XR1A   in     draina vss  rppd w=7u l=2.475u b=0
XR1B   out    drainb vss  rppd w=7u l=2.475u b=0
XMSA   draina gpg    vss  vss  sg13_lv_nmos w=65u l=0.13u ng=26  $ 16.9 Ohm at held Ron, narrow because its off capacitance loads the line
XMSB   drainb gpg    vss  vss  sg13_lv_nmos w=65u l=0.13u ng=26

* series arm, 274.8 Ohm, then the 2.94 nH coil from lc to out
XR2_1  in     r2_1   vss  rppd w=7u l=1.58u b=0
XR2_2  r2_1   r2_2   vss  rppd w=7u l=1.58u b=0
XR2_3  r2_2   r2_3   vss  rppd w=7u l=1.58u b=0
XR2_4  r2_3   lc     vss  rppd w=7u l=1.58u b=0

* bypass switch
* Its off capacitance sets the coil, whose rise in weight with frequency
* grows as (w R2 Coff) squared, so the width is no larger than the loss needs.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=120u l=0.13u ng=48  $ 9.2 Ohm at held Ron

* gate resistors, 1.6 ns on every gate
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. Lengths give rhigh's tt resistance
* with the heads counted.
XRGS   gs     gsg    vss  rppd  w=0.5u l=17.13u b=0 $ 8.84 kOhm, 185 fF of gate and wiring
XRGP   gp     gpg    vss  rppd  w=0.5u l=15.66u b=0 $ 8.09 kOhm, 202 fF of gate and wiring
.ends att_pi16
