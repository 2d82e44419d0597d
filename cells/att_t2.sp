* ----------------------------------------------------------------------------
* att_t2.sp  2 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t2 in out gs gp vss

* series arms, 8.60 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.002 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=17.83u l=1.5u b=0
XR1A2  in     mid    vss  rppd w=17.83u l=1.5u b=0
XR1A3  in     mid    vss  rppd w=17.83u l=1.5u b=0
XR1C1  mid    out    vss  rppd w=17.83u l=1.5u b=0
XR1C2  mid    out    vss  rppd w=17.83u l=1.5u b=0
XR1C3  mid    out    vss  rppd w=17.83u l=1.5u b=0

* shunt arm, 104.0 Ohm from the sizer
XR2    mid    drain  vss  rppd w=3u l=0.93u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4  $ 110 Ohm at held Ron, 51 % of the arm

* phase capacitor, 190.7 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=11.22u l=11.22u

* bypass switch
XMSE   in     gsg    out  vss  sg13_lv_nmos w=130u l=0.13u ng=52  $ 8.5 Ohm at held Ron

* gate resistors, 1.6 ns on every gate
* rppd keeps the resistance within 9 % of tt over the corners, where rhigh
* moved it from 0.66 to 1.45 times. The shunt gate's strips add their
* own capacitance, so their length is set for the delay of the rhigh gate.
XRGS   gs     gsg    vss  rppd  w=0.5u l=15.79u b=0 $ 8.16 kOhm, 201 fF of gate and wiring
XRGP_1 gp     rgp_1  vss  rppd  w=0.5u l=25.32u b=0 $ 65.0 kOhm in all, 14 fF of gate and wiring, 19 fF along the strips
XRGP_2 rgp_1  rgp_2  vss  rppd  w=0.5u l=25.32u b=0
XRGP_3 rgp_2  rgp_3  vss  rppd  w=0.5u l=25.32u b=0
XRGP_4 rgp_3  rgp_4  vss  rppd  w=0.5u l=25.32u b=0
XRGP_5 rgp_4  gpg    vss  rppd  w=0.5u l=25.32u b=0
.ends att_t2
