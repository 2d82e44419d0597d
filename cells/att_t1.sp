* ----------------------------------------------------------------------------
* att_t1.sp  1 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t1 in out gs gp vss

* series arms, 2.49 Ohm each from the sizer
* Parallel minimum-length strips, because one strip cannot reach
* a few ohms through its heads.
XR1A1 in     mid    vss  rppd w=20.04u l=0.5u b=0
XR1A2 in     mid    vss  rppd w=20.04u l=0.5u b=0
XR1A3 in     mid    vss  rppd w=20.04u l=0.5u b=0
XR1A4 in     mid    vss  rppd w=20.04u l=0.5u b=0
XR1C1 mid    out    vss  rppd w=20.04u l=0.5u b=0
XR1C2 mid    out    vss  rppd w=20.04u l=0.5u b=0
XR1C3 mid    out    vss  rppd w=20.04u l=0.5u b=0
XR1C4 mid    out    vss  rppd w=20.04u l=0.5u b=0

* shunt arm, 332 Ohm from the sizer
XR2   mid    drain  vss  rppd w=2u l=2.29u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=40u l=0.13u ng=16  $ 19 Ohm, 6 % of R2

* phase capacitor, 101.6 fF from the sizer
XCPH  mid    drain  cap_cmim w=8.23u l=8.23u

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
