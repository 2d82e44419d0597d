* ----------------------------------------------------------------------------
* att_t2.sp  2 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t2 in out gs gp vss

* series arms, 9.18 Ohm each from the sizer
XR1A  in     mid    vss  rppd w=10.89u l=0.5u b=0
XR1B  in     mid    vss  rppd w=10.89u l=0.5u b=0
XR1C  mid    out    vss  rppd w=10.89u l=0.5u b=0
XR1D  mid    out    vss  rppd w=10.89u l=0.5u b=0

* shunt arm, 219 Ohm from the sizer
XR2   mid    drain  vss  rppd w=2u l=1.42u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 19 Ohm, 9 % of R2

* phase capacitor, 29.5 fF from the sizer
* Lets the engaged state lag as much as the reference state does.
XCPH  mid    drain  cap_cmim w=4.43u l=4.43u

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
