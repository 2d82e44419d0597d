* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t1 in out gs gp vss

* series arms, 4.02 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.024 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1A2  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1A3  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1A4  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1A5  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1A6  in     mid    vss  rppd w=19.08u l=1.5u b=0
XR1C1  mid    out    vss  rppd w=19.08u l=1.5u b=0
XR1C2  mid    out    vss  rppd w=19.08u l=1.5u b=0
XR1C3  mid    out    vss  rppd w=19.08u l=1.5u b=0
XR1C4  mid    out    vss  rppd w=19.08u l=1.5u b=0
XR1C5  mid    out    vss  rppd w=19.08u l=1.5u b=0
XR1C6  mid    out    vss  rppd w=19.08u l=1.5u b=0

* shunt arm, 283 Ohm from the sizer
XR2_1  mid    r2_1   vss  rppd w=2u l=0.82u b=0
XR2_2  r2_1   drain  vss  rppd w=2u l=0.82u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 18 Ohm at mid Ron, 6 % of the arm

* phase capacitor, 48.7 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=5.70u l=5.70u

* bypass switch
* Kept small: its Ron is comparable to the two arms, and its junctions load the line.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=60u l=0.13u ng=24  $ 11.9 Ohm at mid Ron

* gate resistors, 10 kOhm
XRGS   gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_t1
