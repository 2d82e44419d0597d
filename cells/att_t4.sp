* ----------------------------------------------------------------------------
* att_t4.sp  4 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t4 in out gs gp vss

* series arms, 16.97 Ohm each from the sizer
XR1A  in     mid    vss  rppd w=11.78u l=0.5u b=0
XR1C  mid    out    vss  rppd w=11.78u l=0.5u b=0

* shunt arm, 111 Ohm from the sizer
XR2   mid    drain  vss  rppd w=4u l=1.43u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=75u l=0.13u ng=30  $ 10 Ohm, 9 % of R2

* phase capacitor, 85.2 fF from the sizer
XCPH  mid    drain  cap_cmim w=7.53u l=7.53u

* bypass switch
XMSE  in     gsg    out  vss  sg13_lv_nmos w=140u l=0.13u ng=56

* gate resistors, 10 kOhm
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  mid    vss    cparasitic c=4f
.ends att_t4
