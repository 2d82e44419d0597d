* ----------------------------------------------------------------------------
* bias.sp  Vgs-over-R reference for the driver load
* ----------------------------------------------------------------------------
.subckt bias_core bias_en vbp vdd vss compare sense

* enable inverter
XMIP  enb    bias_en vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMIN  enb    bias_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* PMOS mirror
* Same L as the driver load, which is 160 times XMP0, so each branch
* carries about 95 uA.
XMP0  vbp    vbp   vdd   vdd  sg13_lv_pmos w=4u    l=0.35u ng=1
XMP1  compare vbp  vdd   vdd  sg13_lv_pmos w=4u    l=0.35u ng=1
XMP2  reference vbp vdd  vdd  sg13_lv_pmos w=4u    l=0.35u ng=1

* Vgs reference
* The loop sets the Vgs of XMN1 across XRS, so the branch current is Vgs/R.
* High Vth goes with high rppd, so the driver current stays within about
* 10% over the paired corners, where a constant-gm core moved it by a
* factor of 2.5. XMN1 and XMN2 run at a quarter of the driver's current
* density, because at 1.08 V and -40 C their Vgs must leave XMP1 and XMP2
* in saturation. At the driver's density the loop gain fell below 0 dB at
* ss, -40 C with bcs passives.
XMN1  compare reference vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMN2  vbp    sense   vss   vss  sg13_lv_nmos w=8u    l=0.13u ng=1
XRS   reference vss vss  rppd w=1u    l=24.6u b=0

* loop compensation
* compare is the one high-impedance node of the loop. The Miller capacitor
* around XMN1 makes the reference node dominant, so the loop crosses over
* well below the vbp pole. About 3.2 kOhm in series with XCC, three times
* 1/gm of XMN1, moves the Miller zero into the left half plane. Without it
* the feedforward through XCC held the loop gain near 0 dB up to 600 MHz
* and the phase margin was negative at ff, -40 C with wcs passives.
XRZ   compare nulling vss rppd w=1u    l=12u   b=0
XCC   nulling reference cap_cmim w=40u l=40u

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
.ends bias_core

* ---------------------------------------------------------------- bias
* The core brings out the gate of XMN2 apart from compare, so that the
* bias_loop testbench can cut the loop there.
.subckt bias bias_en vbp vdd vss
XCORE bias_en vbp vdd vss compare compare bias_core
.ends bias
