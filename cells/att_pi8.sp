* ----------------------------------------------------------------------------
* att_pi8.sp  8 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi8 in out lc gs gp vss

* shunt arms, 138.0 Ohm each from the sizer
* All strips share one width. The strip counts set the head share of each
* arm, which holds the weight within 0.006 dB between the bcs and wcs sheet.
XR1A   in     draina vss  rppd w=8u l=3.98u b=0
XR1B   out    drainb vss  rppd w=8u l=3.98u b=0
XMSA   draina gpg    vss  vss  sg13_lv_nmos w=130u l=0.13u ng=52  $ 5.5 Ohm at mid Ron, 3.8 % of the arm
XMSB   drainb gpg    vss  vss  sg13_lv_nmos w=130u l=0.13u ng=52

* series arm, 71.8 Ohm from the sizer, then the 0.79 nH coil from lc to out
XR2_1  in     r2_1   vss  rppd w=8u l=0.84u b=0
XR2_2  r2_1   lc     vss  rppd w=8u l=0.84u b=0

* bypass switch
* Wide, because the coil absorbs its off capacitance.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=240u l=0.13u ng=96  $ 3.0 Ohm at mid Ron

* gate resistors, 10 kOhm
XRGS   gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_pi8
