* ----------------------------------------------------------------------------
* att_pi8.sp  8 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi8 in out lc gs gp vss

* shunt arms, 140 Ohm each from the sizer
* One width for all three resistors, so the kit's mismatch offset cancels.
XR1A  in     draina vss  rppd w=7.5u l=3.78u b=0
XR1B  out    drainb vss  rppd w=7.5u l=3.78u b=0
XMSA  draina gpg    vss  vss  sg13_lv_nmos w=70u l=0.13u ng=28  $ 11 Ohm, 8 % of R1
XMSB  drainb gpg    vss  vss  sg13_lv_nmos w=70u l=0.13u ng=28

* series arm, 75.4 Ohm from the sizer, then the coil from lc to out
XR2   in     lc     vss  rppd w=7.5u l=1.91u b=0

* bypass switch
* Wide, because the coil absorbs its off capacitance.
XMSE  in     gsg    out  vss  sg13_lv_nmos w=240u l=0.13u ng=96

* gate resistors, 10 kOhm
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  lc     vss    cparasitic c=4f
.ends att_pi8
