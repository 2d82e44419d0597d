* ----------------------------------------------------------------------------
* ron_loop.sp  replica loop holding switch Ron to rppd
* ----------------------------------------------------------------------------
.subckt ron_loop_core bias_en vgh vdd vss gate

* enable inverter
XMIP  enb    bias_en vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ minimum inverter
XMIN  enb    bias_en vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ minimum inverter

* reference current
XMPR  pbias  pbias  vdd   vdd  sg13_lv_pmos w=4u    l=1u    ng=1   $ mirror unit
XRR   pbias  rtail  vss        rppd w=0.5u l=145u b=0            $ 7.5 uA at tt
XMNE  rtail  bias_en vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ enable switch

* PMOS mirror
XMPT  tail   pbias  vdd   vdd  sg13_lv_pmos w=16u   l=1u    ng=4   $ 4 units, pair tail
XMPA  sense  pbias  vdd   vdd  sg13_lv_pmos w=32u   l=1u    ng=8   $ 8 units, replica
XMPB  strip  pbias  vdd   vdd  sg13_lv_pmos w=32u   l=1u    ng=8   $ 8 units, strip
XMPO  vgh    pbias  vdd   vdd  sg13_lv_pmos w=16u   l=1u    ng=4   $ 4 units, output pull-up

* replica and reference strip
XMR   sense  gate   vss   vss  sg13_lv_nmos w=10u   l=0.13u ng=4   $ as the section switches
XRS   strip  vss    vss        rppd w=4u l=1.425u b=0            $ 110 Ohm at tt, heads included

* input stage
* The load's Vgs must stay under the pair's source by a saturation voltage
* with the gates near 0 V, so the loads run in weak inversion.
XMP1  first  sense  tail  vdd  sg13_lv_pmos w=24u   l=2u    ng=3   $ weak inversion at 15 uA, long for |Vt| and ro
XMP2  mirror strip  tail  vdd  sg13_lv_pmos w=24u   l=2u    ng=3   $ pair
XMN3  mirror mirror vss   vss  sg13_lv_nmos w=8u    l=2u    ng=1   $ about 0.3 V at 15 uA
XMN4  first  mirror vss   vss  sg13_lv_nmos w=8u    l=2u    ng=1   $ load

* output stage
XMNO  vgh    first  vss   vss  sg13_lv_nmos w=16u   l=2u    ng=2   $ 2 load units, matches XMPO

* decoupling
* vgh is the dominant pole of the loop. The droop is 36 to 57 mV over the
* corners when the 16 dB shunt gates charge.
XCL   vgh    vss    cap_cmim w=63u l=63u                           $ droop against settling

* power-down clamps
XMPU  pbias  bias_en vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ turns every mirror off
XMPD  vgh    bias_en vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ mute holds on vdd
XMND  first  enb    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ holds XMNO off

* wire loads
XCW1  vgh    vss    cparasitic c=50f
XCW2  first  vss    cparasitic c=5f
XCW3  sense  vss    cparasitic c=5f
XCW4  strip  vss    cparasitic c=5f
XCW5  pbias  vss    cparasitic c=10f
.ends ron_loop_core

* ---------------------------------------------------------------- ron_loop
* The core brings out the replica gate apart from vgh, so that the ron_loop
* testbench can cut the loop there.
.subckt ron_loop bias_en vgh vdd vss
XCORE bias_en vgh vdd vss vgh ron_loop_core
.ends ron_loop
