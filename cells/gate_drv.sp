* ----------------------------------------------------------------------------
* gate_drv.sp  series and shunt switch gate drive
* ----------------------------------------------------------------------------
.subckt gate_drv att gs gp vdd vss

* gs = not att
* The 10 kOhm gate resistors in the sections set the edge, so minimum
* inverters are enough.
XMN1  gs     att    vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMP1  gs     att    vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1

* gp = att
XMN2  gp     gs     vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMP2  gp     gs     vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1

* wire loads
XCW1  gs     vss    cparasitic c=5f
XCW2  gp     vss    cparasitic c=5f
.ends gate_drv
