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

* gate resistors, 1.5 ns on every gate
XRGS   gs     gsg    vss  rhigh w=0.5u l=2.42u b=0  $ 7.5 kOhm, 201 fF of gate and wiring
XRGP   gp     gpg    vss  rhigh w=0.5u l=26.49u b=0 $ 79 kOhm, 18 fF of gate and wiring
.ends att_t2
