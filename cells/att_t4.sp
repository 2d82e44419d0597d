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

* gate resistors, 1.5 ns on every gate
XRGS   gs     gsg    vss  rhigh w=0.5u l=2.42u b=0  $ 7.5 kOhm, 201 fF of gate and wiring
XRGP   gp     gpg    vss  rhigh w=0.5u l=14.73u b=0 $ 44 kOhm, 33 fF of gate and wiring
.ends att_t4
