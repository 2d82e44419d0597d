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

* gate resistor, 1.3 ns on the gate
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. The strips add their own
* capacitance, so their length is set for the delay of the rhigh gate.
XRGP_1 gp     rgp_1  vss  rppd  w=0.5u l=21.61u b=0 $ 77.8 kOhm in all, 5.7 fF of gate and wiring, 23 fF along the strips
XRGP_2 rgp_1  rgp_2  vss  rppd  w=0.5u l=21.61u b=0
XRGP_3 rgp_2  rgp_3  vss  rppd  w=0.5u l=21.61u b=0
XRGP_4 rgp_3  rgp_4  vss  rppd  w=0.5u l=21.61u b=0
XRGP_5 rgp_4  rgp_5  vss  rppd  w=0.5u l=21.61u b=0
XRGP_6 rgp_5  rgp_6  vss  rppd  w=0.5u l=21.61u b=0
XRGP_7 rgp_6  gpg    vss  rppd  w=0.5u l=21.61u b=0
.ends att_t0p5
