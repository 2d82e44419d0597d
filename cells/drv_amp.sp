* ----------------------------------------------------------------------------
* drv_amp.sp  resistive shunt-feedback driver
* ----------------------------------------------------------------------------
.subckt drv_amp in out vbp vdd vss

* input coupling
* Three 65 um units give about 19 pF, 8 Ohm of series reactance at 1 GHz.
* A fourth unit bought nothing there and added its substrate capacitance at
* the gate. The series input coil sits outside the cell, in the channel top.
* The units stay inside the sides to which the kit fitted cap_rfcmim, whose
* bottom plate to substrate sits on the chain side.
XCIN1 gate   in     vss   cap_rfcmim w=65u l=65u
XCIN2 gate   in     vss   cap_rfcmim w=65u l=65u
XCIN3 gate   in     vss   cap_rfcmim w=65u l=65u

* gain stage
* The PMOS load takes no input, because its gate capacitance would sit on
* the input. L=0.35u holds its output conductance near 2 mS at tt, against
* 7 mS for a 0.13u load, and 640u keeps its Vdsat near 0.4 V. The stage
* and its bias draw 16.5 mA at tt, which the active-power limit allows.
* The NMOS stays 270u. A 450u device with a lower Rf brought the input
* resistance down to 35 to 52 Ohm, but its spread over the corners moved
* the shunt bits on rfout by up to 0.65 dB RMS at ss_cold_bcs. The fingers
* stay 5 um wide, because the kit's model leaves out the gate resistance.
XMN   drain  gate   vssd  vssd sg13_lv_nmos w=270u l=0.13u ng=54
XMP   drain  pgate  vddd  vddd sg13_lv_pmos w=640u l=0.35u ng=128

* feedback
* Rf of about 238 Ohm sets the input resistance at 1 GHz near 57 Ohm at
* tt and at most 70 Ohm at the low-current corner (ff, 85 C, 1.08 V, wcs),
* where gm falls and rppd rises together. A lower Rf buys more of the
* reference-input budget at about 0.08 dB of channel gain per Ohm. About
* 1 mA from XMSH through Rf holds the drain some 0.2 V under Vgs, which
* keeps the load in saturation at 1.08 V. Rf stays DC coupled, because a
* high-value DC path behind an AC-coupled Rf set the gate with a 100 ns
* time constant on XCIN.
XRF   drain  gate   vssd  rppd w=4u   l=3.4u  b=0
XMSH  gate   pgate  vddd  vddd sg13_lv_pmos w=47u l=0.35u ng=8

* load gate filter
* 4.7 pF beside the load's own gate capacitance holds its gate, and the
* gate of XMSH, against the drain swing. At 1.2 pF the swing left on the
* gate cost 0.15 dB of channel gain at 4 GHz. About 1.9 kOhm hides both
* from vbp, because on vbp they made a second slow pole in the reference
* loop, which then rang. At 3.5 kOhm the larger capacitor slowed the start
* at ss_cold from 64 to 143 ns.
XRB   vbp    pgate  vssd  rhigh w=1u  l=1.25u b=0
XCGP  pgate  vddd   vssd  cap_rfcmim w=56u l=56u

* output network
* Five 65 um units of cap_rfcmim, bottom plates on the output side. Half
* of it left mu at 1.045 near 0.1 GHz, and with all five mu is lowest near
* 15 GHz (1.119 at tt) and stays above 1.1 without a series output
* resistor. The 3.7 Ohm that held mu near 12 GHz cost about 0.4 dB of
* channel gain, so it is left out.
XCOUT1 drain  out   vss   cap_rfcmim w=65u l=65u
XCOUT2 drain  out   vss   cap_rfcmim w=65u l=65u
XCOUT3 drain  out   vss   cap_rfcmim w=65u l=65u
XCOUT4 drain  out   vss   cap_rfcmim w=65u l=65u
XCOUT5 drain  out   vss   cap_rfcmim w=65u l=65u

* supply return
* About 50 pH of wiring in each rail back to the macro's vss and vdd,
* estimated until the driver is drawn. The local decoupling holds the
* rails at low frequency. About 14 Ohm in series keeps it off the RF path,
* because at 2.5 Ohm it cost 0.3 dB of channel gain at 4 GHz.
LRS   vssd   vss    50p
LRD   vddd   vdd    50p
XCD1  vddd   damp   vssd  cap_rfcmim w=70u l=70u
XCD2  vddd   damp   vssd  cap_rfcmim w=70u l=70u
XRD1  damp   vssd   vssd  rppd w=40u  l=4u    b=0
XRD2  damp   vssd   vssd  rppd w=40u  l=4u    b=0

* wire loads
XCW1  gate   vssd   cparasitic c=20f
XCW2  drain  vssd   cparasitic c=20f
XCW3  in     vss    cparasitic c=40f
XCW4  out    vss    cparasitic c=30f
XCW5  pgate  vssd   cparasitic c=10f
.ends drv_amp
