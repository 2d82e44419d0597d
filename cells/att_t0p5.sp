* ----------------------------------------------------------------------------
* att_t0p5.sp  0.5 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t0p5 in out gs gp vss

* series arms, 1.50 Ohm each from the sizer
* Parallel minimum-length strips, because one strip cannot reach
* a few ohms through its heads.
XR1A1 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A2 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A3 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A4 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A5 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A6 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1A7 in     mid    vss  rppd w=19.04u l=0.5u b=0
XR1C1 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C2 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C3 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C4 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C5 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C6 mid    out    vss  rppd w=19.04u l=0.5u b=0
XR1C7 mid    out    vss  rppd w=19.04u l=0.5u b=0

* shunt arm, 631 Ohm from the sizer
XR2   mid    drain  vss  rppd w=2u l=4.60u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=20u l=0.13u ng=8   $ 39 Ohm, 6 % of R2

* phase capacitor, 46.5 fF from the sizer
XCPH  mid    drain  cap_cmim w=5.57u l=5.57u

* bypass switch
* Kept small: its Ron is comparable to the two arms, and its junctions load the line.
XMSE  in     gsg    out  vss  sg13_lv_nmos w=40u l=0.13u ng=16

* gate resistors, 10 kOhm
* Floats each gate at RF, with a gate time constant under 1 ns.
XRGS  gs     gsg    vss  rhigh w=0.5u l=3.27u b=0
XRGP  gp     gpg    vss  rhigh w=0.5u l=3.27u b=0

* wire loads
XCW1  in     vss    cparasitic c=4f
XCW2  out    vss    cparasitic c=4f
XCW3  mid    vss    cparasitic c=4f
.ends att_t0p5
