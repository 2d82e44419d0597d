* ----------------------------------------------------------------------------
* att_t2.sp  2 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t2 in out gs gp vss

* series arms, 7.47 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.004 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=15.13u l=0.6u b=0
XR1A2  in     mid    vss  rppd w=15.13u l=0.6u b=0
XR1C1  mid    out    vss  rppd w=15.13u l=0.6u b=0
XR1C2  mid    out    vss  rppd w=15.13u l=0.6u b=0

* shunt arm, 188 Ohm from the sizer
XR2    mid    drain  vss  rppd w=3u l=1.91u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 18 Ohm at mid Ron, 9 % of the arm

* phase capacitor, 58.1 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=6.22u l=6.22u

* bypass switch
XMSE   in     gsg    out  vss  sg13_lv_nmos w=170u l=0.13u ng=68  $ 4.2 Ohm at mid Ron

* gate resistors, 10 kOhm
XRGS   gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP   gp     gpg    vss  rhigh w=0.5u l=3.27u b=0
.ends att_t2
