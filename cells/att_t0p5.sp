* ----------------------------------------------------------------------------
* att_t0p5.sp  0.5 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t0p5 in out gs gp vss

* series arms, 2.16 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.054 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=18.53u l=0.5u b=0
XR1A2  in     mid    vss  rppd w=18.53u l=0.5u b=0
XR1A3  in     mid    vss  rppd w=18.53u l=0.5u b=0
XR1A4  in     mid    vss  rppd w=18.53u l=0.5u b=0
XR1A5  in     mid    vss  rppd w=18.53u l=0.5u b=0
XR1C1  mid    out    vss  rppd w=18.53u l=0.5u b=0
XR1C2  mid    out    vss  rppd w=18.53u l=0.5u b=0
XR1C3  mid    out    vss  rppd w=18.53u l=0.5u b=0
XR1C4  mid    out    vss  rppd w=18.53u l=0.5u b=0
XR1C5  mid    out    vss  rppd w=18.53u l=0.5u b=0

* shunt arm, 325 Ohm from the sizer
XR2_1  mid    r2_1   vss  rppd w=2u l=0.57u b=0
XR2_2  r2_1   r2_2   vss  rppd w=2u l=0.57u b=0
XR2_3  r2_2   drain  vss  rppd w=2u l=0.57u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=5u l=0.13u ng=2  $ 220 Ohm at held Ron, 40 % of the arm

* phase capacitor, 12.1 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=2.84u l=2.84u

* bypass switch
* Kept small: its Ron is comparable to the two arms, and its junctions load the line.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=30u l=0.13u ng=12  $ 36.7 Ohm at held Ron

* gate resistors, 1.5 ns on every gate
XRGS   gs     gsg    vss  rhigh w=0.5u l=9.68u b=0  $ 29.0 kOhm, 51 fF of gate and wiring
XRGP   gp     gpg    vss  rhigh w=0.5u l=44.16u b=0 $ 131 kOhm, 9.3 fF of gate and wiring
.ends att_t0p5
