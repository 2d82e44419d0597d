* ----------------------------------------------------------------------------
* att_t4.sp  4 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t4 in out gs gp vss

* series arms, 16.64 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.001 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=15.92u l=0.75u b=0
XR1C1  mid    out    vss  rppd w=15.92u l=0.75u b=0

* shunt arm, 59.4 Ohm from the sizer
XR2    mid    drain  vss  rppd w=4u l=0.645u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=20u l=0.13u ng=8  $ 55 Ohm at held Ron, 48 % of the arm

* phase capacitor, 187.2 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=11.12u l=11.12u

* bypass switch
XMSE   in     gsg    out  vss  sg13_lv_nmos w=130u l=0.13u ng=52  $ 8.5 Ohm at held Ron

* gate resistors, 1.6 ns on every gate
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. The shunt gate's strips add their
* own capacitance, so their length is set for the delay of the rhigh gate.
XRGS   gs     gsg    vss  rppd  w=0.5u l=15.79u b=0 $ 8.16 kOhm, 201 fF of gate and wiring
XRGP_1 gp     rgp_1  vss  rppd  w=0.5u l=28.87u b=0 $ 44.4 kOhm in all, 29 fF of gate and wiring, 13 fF along the strips
XRGP_2 rgp_1  rgp_2  vss  rppd  w=0.5u l=28.87u b=0
XRGP_3 rgp_2  gpg    vss  rppd  w=0.5u l=28.87u b=0
.ends att_t4
