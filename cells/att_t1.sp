* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched shunt section
* ----------------------------------------------------------------------------
.subckt att_t1 line gp vss

* shunt arm, 97.5 Ohm from the sizer in the chain, into the driver
* One short strip, so that its fixed heads are as large a share as they can
* be. The weight still follows the sheet, about 0.1 dB from bcs to wcs.
XR2    line   drain  vss  rppd w=2.2u l=0.555u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4  $ 110 Ohm at held Ron, 53 % of the arm

* phase capacitor, 60.1 fF from the sizer
* Gives the engaged arm the reactance that the open switch gives the reference.
XCPH   line   drain  cap_cmim w=6.275u l=6.275u

* gate resistor, 1.5 ns on the gate
XRGP   gp     gpg    vss  rhigh w=0.5u l=26.06u b=0 $ 77 kOhm, 18 fF of gate and wiring
.ends att_t1
