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
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. The strips add their own
* capacitance, so their length is set for the delay of the rhigh gate.
XRGP_1 gp     rgp_1  vss  rppd  w=0.5u l=25.0u b=0 $ 64.2 kOhm in all, 14 fF of gate and wiring, 19 fF along the strips
XRGP_2 rgp_1  rgp_2  vss  rppd  w=0.5u l=25.0u b=0
XRGP_3 rgp_2  rgp_3  vss  rppd  w=0.5u l=25.0u b=0
XRGP_4 rgp_3  rgp_4  vss  rppd  w=0.5u l=25.0u b=0
XRGP_5 rgp_4  gpg    vss  rppd  w=0.5u l=25.0u b=0
.ends att_t1
