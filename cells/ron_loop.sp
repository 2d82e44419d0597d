* ----------------------------------------------------------------------------
* ron_loop.sp  replica loop holding switch Ron to rppd
* ----------------------------------------------------------------------------
.subckt ron_loop_core bias_en vgh vdd vss lift gate

* enable inverter
XMIP  enb    bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ minimum inverter
XMIN  enb    bias_en vss  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ minimum inverter

* reference current
XMPR  pbias  pbias  vdd   vdd   sg13_lv_pmos w=4u    l=1u    ng=1   $ mirror unit
XRR   pbias  rtail  vss         rppd w=0.5u l=130u b=0              $ about 9 uA at tt
XMNE  rtail  bias_en vss  vss   sg13_lv_nmos w=2u    l=0.13u ng=1   $ enable switch

* PMOS mirror
XMPF  feed   pbias  vdd   vdd   sg13_lv_pmos w=48u   l=1u    ng=12  $ 12 units, both bridge legs
XMPT  tail   pbias  vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2   $ 2 units, pair tail
XMPL  ref    pbias  vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2   $ 2 units, second stage
XMPN  nbias  pbias  vdd   vdd   sg13_lv_pmos w=4u    l=1u    ng=1   $ 1 unit, NMOS bias

* NMOS mirror
XMNB  nbias  nbias  vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1   $ mirror unit
XMNX  x      nbias  vss   vss   sg13_lv_nmos w=16u   l=1u    ng=8   $ 8 units, slews x and pulls vgh down at start
XMNH  vgh    nbias  vss   vss   sg13_lv_nmos w=16u   l=1u    ng=8   $ 8 units, keeps XMP on so XM1 stays saturated at ff_hot
XMNW  wide   nbias  vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1   $ 1 unit, wide PMOS diode

* bridge
* One current splits from feed into the replica leg and the strip leg.
* When the loop has made sense equal to target, both feed resistors carry
* the same voltage, so the split is their 1:8 ratio and neither the mirror
* nor its mismatch enters Ron. The amplifier then sees the full replica Vds.
XRA1  feed   fa1    vss         rppd w=4u l=18u b=0                 $ feed unit, 2 for the replica leg
XRA2  fa1    sense  vss         rppd w=4u l=18u b=0                 $ feed unit, 2 for the replica leg
XRB1  feed   fb1    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB2  fb1    fb2    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB3  fb2    fb3    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB4  fb3    fb4    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB5  fb4    fb5    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB6  fb5    fb6    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB7  fb6    fb7    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB8  fb7    fb8    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB9  fb8    fb9    vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB10 fb9    fb10   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB11 fb10   fb11   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB12 fb11   fb12   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB13 fb12   fb13   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB14 fb13   fb14   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB15 fb14   fb15   vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg
XRB16 fb15   target vss         rppd w=4u l=18u b=0                 $ feed unit, 16 for the strip leg

* replica
* Two stacks of two fingers make 440 Ohm, one finger's Ron, out of four
* separate instances, so the length draw of each averages. A stack in
* triode reads as one finger at the same total Vds.
XMR1  sense  gate   mid1  vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1   $ section finger
XMR2  mid1   gate   vss   vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1   $ section finger
XMR3  sense  gate   mid2  vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1   $ section finger
XMR4  mid2   gate   vss   vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1   $ section finger

* strip string, 32 section strips for 8 times 440 Ohm
XRS1  target s1     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS2  s1     s2     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS3  s2     s3     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS4  s3     s4     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS5  s4     s5     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS6  s5     s6     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS7  s6     s7     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS8  s7     s8     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS9  s8     s9     vss         rppd w=4u l=1.425u b=0              $ section strip
XRS10 s9     s10    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS11 s10    s11    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS12 s11    s12    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS13 s12    s13    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS14 s13    s14    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS15 s14    s15    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS16 s15    s16    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS17 s16    s17    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS18 s17    s18    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS19 s18    s19    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS20 s19    s20    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS21 s20    s21    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS22 s21    s22    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS23 s22    s23    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS24 s23    s24    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS25 s24    s25    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS26 s25    s26    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS27 s26    s27    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS28 s27    s28    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS29 s28    s29    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS30 s29    s30    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS31 s30    s31    vss         rppd w=4u l=1.425u b=0              $ section strip
XRS32 s31    vss    vss         rppd w=4u l=1.425u b=0              $ section strip

* first stage
* The loads sit on about 60 mV of rppd, which cuts their gm against the
* pair's, so their own threshold mismatch counts less. More drop leaves
* the pair in triode at ff_hot. XMN5 and XMNK carry the same drop scaled
* to their currents, so first stays at the load's level.
XMP1  first  sense  tail  vdd   sg13_lv_pmos w=80u   l=2u    ng=16  $ weak inversion, area for offset
XMP2  mirror target tail  vdd   sg13_lv_pmos w=80u   l=2u    ng=16  $ pair
XMN3  mirror mirror ls3   vss   sg13_lv_nmos w=20u   l=2u    ng=2   $ load, weak inversion for low Vgs
XMN4  first  mirror ls4   vss   sg13_lv_nmos w=20u   l=2u    ng=2   $ load
XRL3  ls3    vss    vss         rppd w=4u l=96u b=0                 $ about 60 mV at one unit
XRL4  ls4    vss    vss         rppd w=4u l=96u b=0                 $ about 60 mV at one unit

* second stage
XMN5  fold   first  ls5   vss   sg13_lv_nmos w=40u   l=2u    ng=4   $ twice the load at twice its current
XRL5  ls5    vss    vss         rppd w=4u l=48u b=0                 $ half of XRL3
XMNC  ref    tail   fold  vss   sg13_lv_nmos w=40u   l=0.5u  ng=4   $ cascode, holds XMN5 near the load's Vds
XCC   ref    nulling cap_cmim w=12.25u l=12.25u                     $ Miller, ss_hot start against fast cold margin
XRZ   nulling first vss         rppd w=1u l=100u b=0                $ left-half-plane zero, lifts the fast cold margin

* follower
* XM1 holds vgh one Vsg above ref and XMP sources the gate charge, so vgh
* stays low impedance to the loop and to the gate drivers.
XM1   x      ref    vgh   vgh   sg13_lv_pmos w=10u   l=0.25u ng=2   $ short, so its Cgs pulls ref little in a droop
XMP   vgh    x      vdd   vdd   sg13_lv_pmos w=8u    l=0.13u ng=2   $ pass device, its Vsg keeps XM1 saturated at 1.32 V

* decoupling
* The first nanosecond of a code change's gate charge comes from these
* alone, before XMP has turned on. 9.4 pF holds the droop of all six bits
* within 5 % of vgh at ff_hot.
XCD1  vgh    vss    cap_cmim w=56u l=56u                            $ half of 9.4 pF
XCD2  vgh    vss    cap_cmim w=56u l=56u                            $ half of 9.4 pF

* class-AB pull-down
* XM1B follows ref without a current limit, so vgh tracks ref down while
* it slews and the stage-1 output winds down less. It is kept small because
* ref starts at vss and would otherwise pull vgh far below its target.
XM1B  pull   ref    vgh   vgh   sg13_lv_pmos w=2u    l=0.5u  ng=1   $ under a unit in balance, small start kick
XMNS  pull   bias_en vss  vss   sg13_lv_nmos w=4u    l=0.13u ng=1   $ enable switch, no current in power-down

* slew pull-down
* Apart from XM1B, vgh falls at the sink currents alone.
* XMNK runs at half a load unit in balance and adds pull-down while first
* sits above balance at start-up.
XMNK  vgh    first  lsk   vss   sg13_lv_nmos w=10u   l=2u    ng=1   $ half a load unit, about 5 uA in balance
XRLK  lsk    vss    vss         rppd w=2u l=96u b=0                 $ twice XRL3

* level shift
* The replica runs at 34 to 55 mV of Vds, where its Ron reads well above
* the zero-Vds value that the sections see. Its gate sits about 0.6 of that
* Vds above vgh, which cancels most of it at every corner. The shift follows
* the bridge because both are rppd strips carrying mirrored currents.
* Only about 0.1 V is left above lift at the slow corners, so the shift
* current comes from a wide diode in weak inversion rather than from pbias,
* whose units would leave saturation there. At ss, 85 C with best-case
* resistors lift sits 36 mV under vdd and the shift falls to about half,
* which leaves Ron 2 % low there.
XMPW  wide   wide   vdd   vdd   sg13_lv_pmos w=40u   l=1u    ng=8   $ diode, weak inversion
XMPH  lift   wide   vdd   vdd   sg13_lv_pmos w=80u   l=1u    ng=16  $ 2 units into the shift
XRH1  lift   h1     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH2  h1     h2     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH3  h2     h3     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH4  h3     h4     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH5  h4     h5     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH6  h5     h6     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH7  h6     h7     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH8  h7     h8     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH9  h8     h9     vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH10 h9     h10    vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH11 h10    h11    vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units
XRH12 h11    vgh    vss         rppd w=4u l=1.425u b=0              $ 12 strips at 2 units

* power-down clamps
XMPU  pbias  bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ turns every PMOS mirror off
XMPV  wide   bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ turns the shift source off
XMNU  nbias  enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ turns every NMOS mirror off
XMNF  first  enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ holds XMN5 off
XMNR  ref    enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ start below the target
XMPX  x      bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ holds XMP off
XMPD  vgh    bias_en vdd  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1   $ mute holds on vdd

* wire loads
XCW1  vgh    vss    cparasitic c=50f
XCW2  lift   vss    cparasitic c=10f
XCW3  first  vss    cparasitic c=5f
XCW4  ref    vss    cparasitic c=5f
XCW5  sense  vss    cparasitic c=5f
XCW6  target vss    cparasitic c=5f
XCW7  pbias  vss    cparasitic c=10f
XCW8  x      vss    cparasitic c=5f
XCW9  feed   vss    cparasitic c=10f
XCW10 wide   vss    cparasitic c=5f
.ends ron_loop_core

* ---------------------------------------------------------------- ron_loop
* The core brings out the top of the level shift apart from the replica
* gate, so that the ron_loop testbench can cut the loop there.
.subckt ron_loop bias_en vgh vdd vss
XCORE bias_en vgh vdd vss gate gate ron_loop_core
.ends ron_loop
