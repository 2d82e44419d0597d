* ----------------------------------------------------------------------------
* att_pi16.sp  16 dB switched Pi section with series coil
* ----------------------------------------------------------------------------
.subckt att_pi16 in out lc gs gp vss

* shunt arms, 124 Ohm each from the sizer
XR1A  in     draina vss  rppd w=6u l=2.60u b=0
XR1B  out    drainb vss  rppd w=6u l=2.60u b=0
XMSA  draina gpg    vss  vss  sg13_lv_nmos w=115u l=0.13u ng=46  $ 6.8 Ohm, 5 % of R1
XMSB  drainb gpg    vss  vss  sg13_lv_nmos w=115u l=0.13u ng=46

* series arm, 294.7 Ohm from the sizer, then the coil from lc to out
XR2   in     lc     vss  rppd w=6u l=6.54u b=0

* bypass switch
XMSE  in     gsg    out  vss  sg13_lv_nmos w=240u l=0.13u ng=96

* gate resistors, 10 kOhm
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  lc     vss    cparasitic c=4f
.ends att_pi16
