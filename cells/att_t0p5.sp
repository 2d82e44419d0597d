* ----------------------------------------------------------------------------
* att_t0p5.sp  0.5 dB switched shunt section
* ----------------------------------------------------------------------------
.subckt att_t0p5 line gp vss

* shunt arm, 202 Ohm from the sizer
* One short strip, so that its fixed heads are as large a share as they can be.
XR2    line   drain  vss  rppd w=1u l=0.51u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=5u l=0.13u ng=2  $ 220 Ohm at held Ron, half the arm

* phase capacitor, 11.1 fF from the sizer
XCPH   line   drain  cap_cmim w=2.6u l=2.6u

* gate resistor, 10 kOhm
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_t0p5
