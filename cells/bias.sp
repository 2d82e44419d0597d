* ----------------------------------------------------------------------------
* bias.sp  constant-gm reference for the driver load
* ----------------------------------------------------------------------------
.subckt bias bias_en vbp vdd vss

* enable inverter
XMIP  enb    bias_en vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMIN  enb    bias_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* PMOS mirror
* The driver load is 74 times XMP2, so each branch carries about 0.2 mA.
XMP1  vbn    vbp   vdd   vdd  sg13_lv_pmos w=2.7u  l=0.13u ng=1
XMP2  vbp    vbp   vdd   vdd  sg13_lv_pmos w=2.7u  l=0.13u ng=1

* NMOS pair and source resistor
* XMN1 runs at the current density of the driver NMOS, so the driver's gm
* follows 1/XRS and its gain follows the ratio of two rppd resistors.
XMN1  vbn    vbn   vss   vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1
XMN2  vbp    vbn   source vss sg13_lv_nmos w=12.8u l=0.13u ng=4
XRS   source vss   vss   rppd w=2u    l=2.8u b=0

* start-up
* The kick is level sensed, so it re-arms after a power-down pulse of any
* length. XMPS is weak because it draws a few uA while the loop runs.
XMPS  kick   enb   vdd   vdd  sg13_lv_pmos w=0.15u l=4u    ng=1
XMNS  kick   vbn   vss   vss  sg13_lv_nmos w=0.3u  l=1u    ng=1
XMNC  kick   enb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMST  vbp    kick  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* power-down clamps
XMPD  vbp    bias_en vdd vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMND  vbn    enb   vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* wire loads
XCW1  vbp    vss   cparasitic c=20f
XCW2  vbn    vss   cparasitic c=5f
.ends bias
