* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t1 in out gs gp vss

* series arms, 8.78 Ohm each from the sizer
XR1A  in     mid    vss  rppd w=11.39u l=0.5u b=0
XR1B  in     mid    vss  rppd w=11.39u l=0.5u b=0
XR1C  mid    out    vss  rppd w=11.39u l=0.5u b=0
XR1D  mid    out    vss  rppd w=11.39u l=0.5u b=0

* shunt arm, 576 Ohm from the sizer
XR2   mid    drain  vss  rppd w=2u l=4.17u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 19 Ohm, 3 % of R2

* bypass switch
XMSE  in     gsg    out  vss  sg13_lv_nmos w=60u l=0.13u ng=24

* gate resistors, 10 kOhm
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  mid    vss    cparasitic c=4f
.ends att_t1
