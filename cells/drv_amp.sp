* ----------------------------------------------------------------------------
* drv_amp.sp  resistive shunt-feedback driver
* ----------------------------------------------------------------------------
.subckt drv_amp in out vbp vdd vss

* input coupling
* 25 pF keeps the series reactance near 6 Ohm at 1 GHz, where the match is
* tightest. The series input coil sits outside the cell, in the channel top.
* Four 65 um units stay inside the sides to which the kit fitted cap_rfcmim,
* whose bottom plate to substrate sits on the chain side.
XCIN1 gate   in     vss   cap_rfcmim w=65u l=65u
XCIN2 gate   in     vss   cap_rfcmim w=65u l=65u
XCIN3 gate   in     vss   cap_rfcmim w=65u l=65u
XCIN4 gate   in     vss   cap_rfcmim w=65u l=65u

* gain stage
* The PMOS load takes no input, because its gate capacitance would sit on
* the input. L=0.35u holds its output conductance near 2 mS at tt, against
* 7 mS for a 0.13u load, and 600u keeps its Vdsat near 0.4 V. The NMOS is
* 270u rather than 240u for more gm at the same current, which gains about
* 0.5 dB of S11 at the worst corner.
XMN   drain  gate   vssd  vssd sg13_lv_nmos w=270u l=0.13u ng=54
XMP   drain  pgate  vddd  vddd sg13_lv_pmos w=600u l=0.35u ng=120

* feedback
* Rf of about 240 Ohm sets the input resistance near 60 Ohm at tt, so it
* stays under 80 Ohm at the low-current corner (ff, 85 C, 1.08 V, wcs),
* where gm falls and rppd rises together. About 0.8 mA from XMSH through Rf
* holds the drain some 0.2 V under Vgs, which keeps the load in saturation
* at 1.08 V. Rf stays DC coupled, because a high-value DC path behind an
* AC-coupled Rf set the gate with a 100 ns time constant on XCIN.
XRF   drain  gate   vssd  rppd w=4u   l=3.4u  b=0
XMSH  gate   pgate  vddd  vddd sg13_lv_pmos w=36u l=0.35u ng=6

* load gate filter
* 1.2 pF beside the load's own gate capacitance holds its gate against the
* drain swing. About 3.5 kOhm hides both from vbp, because on vbp they made
* a second slow pole in the reference loop, which then rang.
XRB   vbp    pgate  vssd  rhigh w=1u  l=2.5u  b=0
XCGP  pgate  vddd   vssd  cap_rfcmim w=28u l=28u

* output network
* About 3.7 Ohm in series holds mu above 1.1 near 12 GHz and costs 0.4 dB
* of S21 against the 7.6 Ohm of the unmatched driver.
* Two 57 um units of cap_rfcmim, bottom plates on the output side.
XRSO  drain  series vssd  rppd w=40u  l=0.3u  b=0
XCOUT1 series out   vss   cap_rfcmim w=57u l=57u
XCOUT2 series out   vss   cap_rfcmim w=57u l=57u
XCOUT3 series out   vss   cap_rfcmim w=57u l=57u
XCOUT4 series out   vss   cap_rfcmim w=57u l=57u

* supply return
* About 50 pH of wiring in each rail back to the macro's vss and vdd,
* estimated until the driver is drawn. The local decoupling carries the
* RF current, and 2.5 Ohm damps its resonance with the return near 4 GHz.
LRS   vssd   vss    50p
LRD   vddd   vdd    50p
XCD1  vddd   damp   vssd  cap_rfcmim w=70u l=70u
XCD2  vddd   damp   vssd  cap_rfcmim w=70u l=70u
XRD1  damp   vssd   vssd  rppd w=40u  l=0.5u  b=0
XRD2  damp   vssd   vssd  rppd w=40u  l=0.5u  b=0

* wire loads
XCW1  gate   vssd   cparasitic c=20f
XCW2  drain  vssd   cparasitic c=20f
XCW3  in     vss    cparasitic c=40f
XCW4  out    vss    cparasitic c=30f
XCW5  pgate  vssd   cparasitic c=10f
.ends drv_amp
