* ----------------------------------------------------------------------------
* att_t0p5.sp  0.5 dB switched shunt section
* ----------------------------------------------------------------------------
.subckt att_t0p5 line gp vss

* shunt arm, 207 Ohm from the sizer in the chain, into the driver
* One short strip, so that its fixed heads are as large a share as they can
* be. The weight still follows the sheet, about 0.05 dB from bcs to wcs.
XR2    line   drain  vss  rppd w=1u l=0.53u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=5u l=0.13u ng=2  $ 220 Ohm at held Ron, 52 % of the arm

* phase capacitor, 27.0 fF from the sizer
* Gives the engaged arm the reactance that the open switch gives the reference.
XCPH   line   drain  cap_cmim w=4.19u l=4.19u

* gate resistor, 1.5 ns on the gate
XRGP   gp     gpg    vss  rhigh w=0.5u l=44.16u b=0 $ 131 kOhm, 9.3 fF of gate and wiring
.ends att_t0p5
