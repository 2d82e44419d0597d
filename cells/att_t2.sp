* ----------------------------------------------------------------------------
* att_t2.sp  2 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t2 in out gs gp vss

* series arms, 8.60 Ohm each from the sizer
* Parallel minimum-length strips, because one strip cannot reach
* a few ohms through its heads.
XR1A1 in     mid    vss  rppd w=11.63u l=0.5u b=0
XR1A2 in     mid    vss  rppd w=11.63u l=0.5u b=0
XR1C1 mid    out    vss  rppd w=11.63u l=0.5u b=0
XR1C2 mid    out    vss  rppd w=11.63u l=0.5u b=0

* shunt arm, 199 Ohm from the sizer
XR2   mid    drain  vss  rppd w=3u l=2.04u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 19 Ohm, 10 % of R2

* phase capacitor, 30.2 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH  mid    drain  cap_cmim w=4.48u l=4.48u

* bypass switch
XMSE  in     gsg    out  vss  sg13_lv_nmos w=100u l=0.13u ng=40

* gate resistors, 10 kOhm
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  mid    vss    cparasitic c=4f
.ends att_t2
