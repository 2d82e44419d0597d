* ----------------------------------------------------------------------------
* ron_loop.sp  replica loop holding switch Ron to rppd
* ----------------------------------------------------------------------------
.subckt ron_loop_core bias_en vgh vdd vss drive gate

* enable inverter
XMIP  enb    bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ minimum inverter
XMIN  enb    bias_en vss  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ minimum inverter

* reference current
XMPR  pbias  pbias  vdd   vdd   sg13_lv_pmos w=4u    l=1u    ng=1   $ mirror unit
XRR   pbias  rtail  vss         rppd w=0.5u l=130u b=0              $ about 9 uA at tt
XMNE  rtail  bias_en vss  vss   sg13_lv_nmos w=2u    l=0.13u ng=1   $ enable switch

* PMOS mirror
XMPS  top    pbias  vdd   vdd   sg13_lv_pmos w=32u   l=1u    ng=8   $ 8 units, bridge
XMPT  tail   pbias  vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2   $ 2 units, pair tail
XMPL  ref    pbias  vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=2   $ 2 units, second stage
XMPN  nbias  pbias  vdd   vdd   sg13_lv_pmos w=4u    l=1u    ng=1   $ 1 unit, NMOS bias

* NMOS mirror
XMNB  nbias  nbias  vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1   $ mirror unit
XMNX  x      nbias  vss   vss   sg13_lv_nmos w=6u    l=1u    ng=3   $ 3 units, the unit given to XM1B
XMNH  vgh    nbias  vss   vss   sg13_lv_nmos w=6.4u  l=1u    ng=4   $ 3.2 units, sets the shift to 0.6 of the replica Vds

* bridge
* The strip string and the replica carry one current, so the mirror ratio
* does not enter Ron. Four strips of the section width make 440 Ohm for a
* single 2.5 um finger.
XRS1  top    s1     vss         rppd w=4u l=1.425u b=0              $ strip of the sizing
XRS2  s1     s2     vss         rppd w=4u l=1.425u b=0              $ strip of the sizing
XRS3  s2     s3     vss         rppd w=4u l=1.425u b=0              $ strip of the sizing
XRS4  s3     sense  vss         rppd w=4u l=1.425u b=0              $ strip of the sizing
XMR   sense  gate   vss   vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1   $ one finger of the section switches
XRD1  top    mid    vss         rppd w=1u l=40u b=0                 $ half of top, 3 uA
XRD2  mid    vss    vss         rppd w=1u l=40u b=0                 $ half of top

* first stage
XMP1  first  sense  tail  vdd   sg13_lv_pmos w=40u   l=2u    ng=8   $ weak inversion, long for gain
XMP2  mirror mid    tail  vdd   sg13_lv_pmos w=40u   l=2u    ng=8   $ pair
XMN3  mirror mirror vss   vss   sg13_lv_nmos w=20u   l=2u    ng=2   $ load, weak inversion for low Vgs
XMN4  first  mirror vss   vss   sg13_lv_nmos w=20u   l=2u    ng=2   $ load

* second stage
XMN5  fold   first  vss   vss   sg13_lv_nmos w=40u   l=2u    ng=4   $ twice the load at twice its current
XMNC  ref    tail   fold  vss   sg13_lv_nmos w=40u   l=0.5u  ng=4   $ cascode, holds XMN5 near the load's Vds
XCC   ref    nulling cap_cmim w=7u  l=7u                            $ Miller, crossover near 4 MHz hot
XRZ   nulling first vss         rppd w=1u l=8u b=0                  $ zero nulling

* follower
* XM1 holds drive one Vsg above ref and XMP sources the gate charge, so the
* decoupling node stays low impedance to the loop.
XM1   x      ref    drive drive sg13_lv_pmos w=20u   l=0.5u  ng=4   $ weak inversion, saturates in 0.1 V
XMP   drive  x      vdd   vdd   sg13_lv_pmos w=8u    l=0.13u ng=2   $ pass device, its Vsg keeps XM1 saturated at 1.32 V
XCD   drive  vss    cap_cmim w=40u l=40u                            $ decoupling

* class-AB pull-down
* XM1B follows ref without a current limit, so drive tracks ref down while
* it slews and the stage-1 output winds down less. It is kept small because
* ref starts at vss and would otherwise pull drive far below its target.
XM1B  pull   ref    drive drive sg13_lv_pmos w=2u    l=0.5u  ng=1   $ under a unit in balance, small start kick
XMNS  pull   bias_en vss  vss   sg13_lv_nmos w=4u    l=0.13u ng=1   $ enable switch, no current in power-down

* slew pull-down
* Apart from XM1B, drive falls at the sink currents alone.
* XMNK runs at half a load unit in balance and adds pull-down while first
* sits above balance at start-up.
XMNK  drive  first  vss   vss   sg13_lv_nmos w=10u   l=2u    ng=1   $ half a load unit, about 5 uA in balance

* level shift
* The replica runs at 25 to 40 mV of Vds, where its Ron reads 3 to 7 % above
* the zero-Vds value that the sections see. Its gate sits about 0.6 of that
* Vds above vgh, which cancels most of it at every corner. The shift follows
* the bridge because both are rppd strips carrying mirrored currents.
XRH1  drive  h1     vss         rppd w=4u l=1.425u b=0              $ 5 strips at 29 uA
XRH2  h1     h2     vss         rppd w=4u l=1.425u b=0              $ 5 strips at 29 uA
XRH3  h2     h3     vss         rppd w=4u l=1.425u b=0              $ 5 strips at 29 uA
XRH4  h3     h4     vss         rppd w=4u l=1.425u b=0              $ 5 strips at 29 uA
XRH5  h4     vgh    vss         rppd w=4u l=1.425u b=0              $ 5 strips at 29 uA
XCV   vgh    vss    cap_cmim w=30u l=30u                            $ takes the first gate charge

* power-down clamps
XMPU  pbias  bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ turns every PMOS mirror off
XMNU  nbias  enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ turns every NMOS mirror off
XMNF  first  enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ holds XMN5 off
XMNR  ref    enb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ start below the target
XMPX  x      bias_en vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ holds XMP off
XMPD  drive  bias_en vdd  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1   $ mute holds on vdd through the shift

* wire loads
XCW1  vgh    vss    cparasitic c=50f
XCW2  drive  vss    cparasitic c=20f
XCW3  first  vss    cparasitic c=5f
XCW4  ref    vss    cparasitic c=5f
XCW5  sense  vss    cparasitic c=5f
XCW6  mid    vss    cparasitic c=5f
XCW7  pbias  vss    cparasitic c=10f
XCW8  x      vss    cparasitic c=5f
.ends ron_loop_core

* ---------------------------------------------------------------- ron_loop
* The core brings out the replica gate apart from the follower output, so
* that the ron_loop testbench can cut the loop there.
.subckt ron_loop bias_en vgh vdd vss
XCORE bias_en vgh vdd vss drive drive ron_loop_core
.ends ron_loop
