* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t1 in out gs gp vss

* series arms, 4.31 Ohm each from the sizer
* Parallel strips, whose length sets their head share against the shunt arm's,
* so the weight moves 0.078 dB between the bcs and wcs sheet.
XR1A1  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A2  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A3  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A4  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A5  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A6  in     mid    vss  rppd w=19.54u l=2u b=0
XR1A7  in     mid    vss  rppd w=19.54u l=2u b=0
XR1C1  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C2  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C3  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C4  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C5  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C6  mid    out    vss  rppd w=19.54u l=2u b=0
XR1C7  mid    out    vss  rppd w=19.54u l=2u b=0

* shunt arm, 192 Ohm from the sizer
XR2    mid    drain  vss  rppd w=2u l=1.21u b=0
XMSH   drain  gpg    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4  $ 110 Ohm at held Ron, 36 % of the arm

* phase capacitor, 33.9 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH   mid    drain  cap_cmim w=4.76u l=4.76u

* bypass switch
* Kept small: its Ron is comparable to the two arms, and its junctions load the line.
XMSE   in     gsg    out  vss  sg13_lv_nmos w=45u l=0.13u ng=18  $ 24.4 Ohm at held Ron

* gate resistors, 1.5 ns on every gate
XRGS   gs     gsg    vss  rhigh w=0.5u l=6.73u b=0  $ 20.2 kOhm, 74 fF of gate and wiring
XRGP   gp     gpg    vss  rhigh w=0.5u l=26.06u b=0 $ 77 kOhm, 18 fF of gate and wiring
.ends att_t1
