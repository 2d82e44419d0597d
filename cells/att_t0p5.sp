* ----------------------------------------------------------------------------
* att_t0p5.sp  0.5 dB switched T section
* ----------------------------------------------------------------------------
.subckt att_t0p5 in out gs gp vss

* series arms, 5.61 Ohm each from the sizer
* Two minimum-length strips in parallel, because one strip cannot reach
* a few ohms through its heads.
XR1A  in     mid    vss  rppd w=17.81u l=0.5u b=0
XR1B  in     mid    vss  rppd w=17.81u l=0.5u b=0
XR1C  mid    out    vss  rppd w=17.81u l=0.5u b=0
XR1D  mid    out    vss  rppd w=17.81u l=0.5u b=0

* shunt arm, 957 Ohm from the sizer
XR2   mid    drain  vss  rppd w=2u l=7.11u b=0
XMSH  drain  gpg    vss  vss  sg13_lv_nmos w=20u l=0.13u ng=8   $ 39 Ohm, 4 % of R2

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
