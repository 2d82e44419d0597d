* ----------------------------------------------------------------------------
* att_pi8.sp  8 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi8 in out lc gs gp vss

* shunt arms, 126.9 Ohm each from the sizer
* All strips share one width. The strip counts set the head share of each
* arm, which holds the weight within 0.004 dB between the bcs and wcs sheet.
XR1A_1 in     r1a_1  vss  rppd w=12u l=2.66u b=0
XR1A_2 r1a_1  draina vss  rppd w=12u l=2.66u b=0
XR1B_1 out    r1b_1  vss  rppd w=12u l=2.66u b=0
XR1B_2 r1b_1  drainb vss  rppd w=12u l=2.66u b=0
XMSA   draina gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 27.5 Ohm at held Ron, narrow because its off capacitance loads the line
XMSB   drainb gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16

* series arm, 76.5 Ohm from the sizer, then the 0.549 nH coil from lc to out
XR2_1  in     r2_1   vss  rppd w=12u l=0.91u b=0
XR2_2  r2_1   r2_2   vss  rppd w=12u l=0.91u b=0
XR2_3  r2_2   lc     vss  rppd w=12u l=0.91u b=0

* bypass switch
* Its off capacitance sets the coil, whose rise in weight with frequency
* grows as (w R2 Coff) squared, so the width is no larger than the loss needs.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=180u l=0.13u ng=72  $ 6.1 Ohm at held Ron

* gate resistors, 1.6 ns on every gate
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. Lengths give rhigh's tt resistance
* with the heads counted.
XRGS   gs     gsg    vss  rppd  w=0.5u l=11.45u b=0 $ 5.96 kOhm, 275 fF of gate and wiring
XRGP   gp     gpg    vss  rppd  w=0.5u l=25.1u b=0  $ 12.9 kOhm, 127 fF of gate and wiring
.ends att_pi8
