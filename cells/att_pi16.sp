* ----------------------------------------------------------------------------
* att_pi16.sp  16 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi16 in out lc gs gp vss

* shunt arms, 76.0 Ohm each from the sizer
* All strips share one width. The strip counts set the head share of each
* arm, which holds the weight within 0.006 dB between the bcs and wcs sheet.
XR1A_1 in     r1a_1  vss  rppd w=12u l=1.49u b=0
XR1A_2 r1a_1  draina vss  rppd w=12u l=1.49u b=0
XR1B_1 out    r1b_1  vss  rppd w=12u l=1.49u b=0
XR1B_2 r1b_1  drainb vss  rppd w=12u l=1.49u b=0
XMSA   draina gpg    vss  vss  sg13_lv_nmos w=210u l=0.13u ng=84  $ 3.4 Ohm at mid Ron, 4.3 % of the arm
XMSB   drainb gpg    vss  vss  sg13_lv_nmos w=210u l=0.13u ng=84

* series arm, 174.3 Ohm from the sizer, then the 4.54 nH coil from lc to out
XR2_1  in     r2_1   vss  rppd w=12u l=3.75u b=0
XR2_2  r2_1   lc     vss  rppd w=12u l=3.75u b=0

* bypass switch
* Wide, because the coil absorbs its off capacitance.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=240u l=0.13u ng=96  $ 3.0 Ohm at mid Ron

* gate resistors, 10 kOhm
XRGS   gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_pi16
