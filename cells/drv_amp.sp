* ----------------------------------------------------------------------------
* drv_amp.sp  resistive shunt-feedback driver
* ----------------------------------------------------------------------------
.subckt drv_amp in out vbp vdd vss

* input coupling
* 15 pF keeps the series reactance near 10 Ohm at 1 GHz.
XCIN  in     gate   cap_cmim w=100u l=100u

* gain stage
* The PMOS load takes no input. With the kit's gate overlap (about
* 0.45 fF/um) its Miller capacitance cost more match than its gm gave.
XMN   drain  gate   vss   vss  sg13_lv_nmos w=240u l=0.13u ng=48
XMP   drain  pgate  vdd   vdd  sg13_lv_pmos w=200u l=0.13u ng=40
XRF   drain  gate   vss   rppd w=4u   l=4.4u  b=0

* load gate filter
* 1.2 pF holds the load gate against the drain swing. A larger capacitor
* doubles the bias start time, because the reference charges it.
XRB   vbp    pgate  vss   rhigh w=1u  l=0.5u  b=0
XCGP  pgate  vdd    cap_cmim w=28u l=28u

* output network
* A few ohms in series lift mu above 1 at every frequency.
XRSO  drain  series vss   rppd w=40u  l=0.9u  b=0
XCOUT series out    cap_cmim w=80u l=80u

* wire loads
XCW1  gate   vss    cparasitic c=20f
XCW2  drain  vss    cparasitic c=20f
XCW3  in     vss    cparasitic c=40f
XCW4  out    vss    cparasitic c=30f
XCW5  pgate  vss    cparasitic c=10f
.ends drv_amp
