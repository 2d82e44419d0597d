* ----------------------------------------------------------------------------
* drv_amp.sp  resistive shunt-feedback driver
* ----------------------------------------------------------------------------
.subckt drv_amp in out vbp vdd vss

* input coupling
* 15 pF keeps the series reactance near 10 Ohm at 1 GHz.
XCIN  in     gate   cap_cmim w=100u l=100u

* gain stage
* The PMOS load takes no input, because its gate capacitance would sit on
* the input. L=0.35u holds its output conductance near 3 mS at ss_hot,
* against 7 mS for a 0.13u load, and 600u keeps its Vdsat near 0.4 V.
XMN   drain  gate   vss   vss  sg13_lv_nmos w=240u l=0.13u ng=48
XMP   drain  pgate  vdd   vdd  sg13_lv_pmos w=600u l=0.35u ng=120

* feedback
* About 0.6 mA from XMSH through Rf holds the drain some 0.22 V under Vgs,
* which leaves the load in saturation at 1.08 V while the NMOS keeps twice
* its Vdsat. Rf stays DC coupled, because a high-value DC path behind an
* AC-coupled Rf set the gate with a 100 ns time constant on XCIN.
XRF   drain  gate   vss   rppd w=4u   l=5.5u  b=0
XMSH  gate   pgate  vdd   vdd  sg13_lv_pmos w=24u l=0.35u ng=4

* load gate filter
* 1.2 pF beside the load's own gate capacitance holds its gate against the
* drain swing. About 3.5 kOhm hides both from vbp, because on vbp they made
* a second slow pole in the reference loop, which then rang.
XRB   vbp    pgate  vss   rhigh w=1u  l=2.5u  b=0
XCGP  pgate  vdd    cap_cmim w=28u l=28u

* output network
* A few ohms in series hold mu above 1.04 at every corner.
XRSO  drain  series vss   rppd w=40u  l=0.9u  b=0
XCOUT series out    cap_cmim w=80u l=80u

* wire loads
XCW1  gate   vss    cparasitic c=20f
XCW2  drain  vss    cparasitic c=20f
XCW3  in     vss    cparasitic c=40f
XCW4  out    vss    cparasitic c=30f
XCW5  pgate  vss    cparasitic c=10f
.ends drv_amp
