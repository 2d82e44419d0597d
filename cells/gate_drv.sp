* ----------------------------------------------------------------------------
* gate_drv.sp  soft-edged series and shunt switch gate drive
* ----------------------------------------------------------------------------
.subckt gate_drv att gs gp vdd vss
+ gs_nw=1u gs_nl=0.13u gs_pw=1u gs_pl=0.13u gp_nw=1u gp_nl=0.13u gp_pw=1u gp_pl=0.13u

* input on vgh levels
XMN1  attn          att   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMP1  attn          att   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XMN2  attb          attn  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMP2  attb          attn  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1

* engaging gates, slow on at att rise, fast off at att fall
XMP3  engage_feed   attn  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XRE1  engage_feed   engage_up   vss rppd  w=0.5u l=76.88u b=0             $ 39.2 kOhm at tt, rppd for its small spread
XMN3  engage_up     attn  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XCE1  vss  engage_up    vss  vss    sg13_lv_nmos w=2u l=1u ng=1          $ about 0.8 ns with the strip
XMP4  engage_down   attb  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XRE2  engage_down   engage_sink vss rppd  w=0.5u l=76.88u b=0
XMN4  engage_sink   attb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XCE2  vss  engage_down  vss  vss    sg13_lv_nmos w=2u l=1u ng=1

* releasing gates, slow on at att fall, fast off at att rise
XMP5  release_down  attn  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XRR1  release_down  release_sink vss rppd  w=0.5u l=76.88u b=0
XMN5  release_sink  attn  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XCR1  vss  release_down vss  vss    sg13_lv_nmos w=2u l=1u ng=1
XMP6  release_feed  attb  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XRR2  release_feed  release_up  vss rppd  w=0.5u l=76.88u b=0
XMN6  release_up    attb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XCR2  vss  release_up   vss  vss    sg13_lv_nmos w=2u l=1u ng=1

* outputs, gs = not att and gp = att
* Each output device turns on as its gate ramps through threshold, so the
* current into the section's gate resistor starts smoothly. A step of that
* current put the switching charge into the band at 2.4 GHz, 6 dB above the
* signal in the 31.5 dB state. The sizes in ocatten.sp set every section's
* gates to cross half of vgh 2.5 ns after att rises and 2.85 ns after it
* falls at tt, so a code change engages slightly ahead of its release.
XMN7  gs  engage_up     vss  vss    sg13_lv_nmos w={gs_nw} l={gs_nl} ng=1
XMP7  gs  release_down  vdd  vdd    sg13_lv_pmos w={gs_pw} l={gs_pl} ng=1
XMN8  gp  release_up    vss  vss    sg13_lv_nmos w={gp_nw} l={gp_nl} ng=1
XMP8  gp  engage_down   vdd  vdd    sg13_lv_pmos w={gp_pw} l={gp_pl} ng=1

* wire loads
XCW1  gs  vss  cparasitic c=5f
XCW2  gp  vss  cparasitic c=5f
.ends gate_drv
