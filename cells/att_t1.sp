* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched shunt section
* ----------------------------------------------------------------------------
.subckt att_t1 line gp vss

* shunt arm, 95 Ohm from the sizer
* One short strip, so that its fixed heads are as large a share as they can be.
XR2    line   drain  vss  rppd w=3u l=0.83u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4  $ 110 Ohm at held Ron, half the arm

* phase capacitor, 23.5 fF from the sizer
XCPH   line   drain  cap_cmim w=3.9u l=3.9u

* gate resistor, 10 kOhm
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_t1
