* ----------------------------------------------------------------------------
* bias.sp  Vgs-over-R reference for the driver load
* ----------------------------------------------------------------------------
.subckt bias bias_en vbp vdd vss

* enable inverter
XMIP  enb    bias_en vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMIN  enb    bias_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* PMOS mirror
* Same L as the driver load, which is 150 times XMP0, so each branch
* carries about 90 uA.
XMP0  vbp    vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.35u ng=1
XMP1  compare vbp  vdd   vdd  sg13_lv_pmos w=4u    l=0.35u ng=1
XMP2  reference vbp vdd  vdd  sg13_lv_pmos w=4u    l=0.35u ng=1

* Vgs reference
* XMN1 runs at the current density of the driver NMOS, and the loop sets
* its Vgs across XRS, so the branch current is Vgs/R. High Vth goes with
* high rppd, so the driver current stays within about 10% over corners,
* where a constant-gm core moved it by a factor of 2.5.
XMN1  compare reference vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN2  vbp    compare vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XRS   reference vss vss  rppd w=1u    l=31u   b=0

* loop compensation
* compare is the one high-impedance node of the loop. The Miller capacitor
* around XMN1 makes the reference node dominant, so the loop crosses over
* well below the vbp pole.
XCC   compare reference cap_cmim w=40u l=40u

* start-up
* The kick is level sensed on the reference node, so it re-arms after a
* power-down pulse of any length. XMPS is weak because it draws a few uA
* while the loop runs.
XMPS  kick   enb   vdd   vdd  sg13_lv_pmos w=0.15u l=4u    ng=1
XMNS  kick   reference vss vss sg13_lv_nmos w=0.3u l=1u    ng=1
XMNC  kick   enb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMST  vbp    kick  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* power-down clamps
XMPD  vbp    bias_en vdd vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMND  compare enb  vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XMNR  reference enb vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* wire loads
XCW1  vbp    vss   cparasitic c=20f
XCW2  compare vss  cparasitic c=5f
XCW3  reference vss cparasitic c=5f
.ends bias
