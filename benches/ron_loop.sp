ron_loop: Ron replica loop gain and phase margin, Tian probe at the replica gate
* ----------------------------------------------------------------------------
* ron_loop.sp  Ron replica loop gain, chain and gate drivers loaded
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.include ../build/layout/chain_coils.sp

* ---------------------------------------------------------------- loads
* The chain with its coils and six gate drivers powered from vgh, wired as
* in ocatten, with the RF ports at 0 V through 50 Ohm.
.subckt ron_load vgh att vss
xchain   rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 vss att_chain
xl8      l8     n8    vss  coil l={l8_coil} w={l8_track}
xl16     l16    n16   vss  coil l={l16_coil} w={l16_track}
xgd5     att    gs5   gp5  vgh vss gate_drv gs_nw=2.77u gs_pw=1.52u gp_nw=1.72u gp_nl=0.13u gp_pw=6.27u
xgd4     att    gs4   gp4  vgh vss gate_drv gs_nw=5.20u gs_pw=2.54u gp_nw=1.10u gp_nl=0.13u gp_pw=2.88u
xgd3     att    gs3   gp3  vgh vss gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.40u gp_nl=0.13u gp_pw=0.91u
xgd2     att    gs2   gp2  vgh vss gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.15u gp_nl=0.27u gp_pw=0.88u
xgd1     att    gs1   gp1  vgh vss gate_drv gs_nw=1.10u gs_pw=0.63u gp_nw=0.15u gp_nl=0.27u gp_pw=0.89u
xgd0     att    gs0   gp0  vgh vss gate_drv gs_nw=0.84u gs_pw=0.49u gp_nw=0.15u gp_nl=0.33u gp_pw=1.18u
rin      rfin   vss   50
rout     rfout  vss   50
.ends ron_load

* supply, enable and code
* The code is the reference state, in which the bypass switches, the larger
* gate load, hang on vgh.
vdd      vdd    0     {vdd}
ven      enable 0     {vdd}
vatt     code   0     0
ratt     code   att   100

* ---------------------------------------------------------------- probes
* The loop is cut between the top of the level shift and the replica gate,
* which ron_loop_core brings out. The follower, the decoupling, the shift
* and the gate drivers stay on the driving side. Two copies take the two
* injections of the Tian probe.

* voltage injection
ren1     enable bias_en1 100
xcore1   bias_en1 vgh1 vdd 0 lift1 gate1 ron_loop_core
vprobe1  gate1  lift1 dc 0 ac 1
iprobe1  0      lift1 dc 0 ac 0
xload1   vgh1   att   0    ron_load

* current injection
ren2     enable bias_en2 100
xcore2   bias_en2 vgh2 vdd 0 lift2 gate2 ron_loop_core
vprobe2  gate2  lift2 dc 0 ac 0
iprobe2  0      lift2 dc 0 ac 1
xload2   vgh2   att   0    ron_load

* ---------------------------------------------------------------- Ron check
* A section switch of 10 um and one strip, both at 1 mV as in the chain,
* with the switch gate set afterwards to the loop's vgh. Ron x W is 1100 Ohm
* um at the typical sheet exactly when the two are equal.
* Both check devices have mm_ok=0, so a mismatch run reads the loop's own
* spread. The kit then leaves the strip one sigma high (about 0.6 %), a
* fixed shift that drops out of the sigma.
vcg      check_gate   0  dc 1
vcd      check_drain  0  dc 1m
vcs      check_strip  0  dc 1m
XMCHK    check_drain  check_gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 mm_ok=0
XRCHK    check_strip  0 0 rppd w=4u l=1.425u b=0 mm_ok=0

.control
set num_threads=1
op
let idd_ua = (-i(vdd))*0.5e6
echo "idd_ua = $&idd_ua"
let vgh_v = v(vgh2)
echo "vgh_v = $&vgh_v"
let vsense_mv = v(xcore2.sense)*1e3
echo "vsense_mv = $&vsense_mv"
let shift_mv = (v(lift2) - v(vgh2))*1e3
echo "shift_mv = $&shift_mv"
let target_mv = v(xcore2.target)*1e3
echo "target_mv = $&target_mv"

* bridge balance
* The replica's Ron against an eighth of the strip string, from the three
* bridge nodes alone. It holds only the loop's own offset and gain error.
let sense = v(xcore2.sense)
let target = v(xcore2.target)
let feed = v(xcore2.feed)
let bridge_error_pct = 100*(sense*(feed - target)/(target*(feed - sense)) - 1)
echo "bridge_error_pct = $&bridge_error_pct"

alter vcg dc = $&vgh_v
op
let ron = v(check_drain)/(-i(vcd))
let rstrip = v(check_strip)/(-i(vcs))
let ron_error_pct = 100*(ron/rstrip - 1)
let ron_error_abs_pct = abs(ron_error_pct)
echo "ron_error_pct = $&ron_error_pct"
echo "ron_error_abs_pct = $&ron_error_abs_pct"

ac dec 40 1k 10G

* return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(lift1)/v(gate1)
let ti = (1 + i(vprobe2))/(-i(vprobe2))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* A failed measure keeps an old value, so each figure is printed only when
* its own measure has just written a fresh flag.
let fc = 0
meas ac fc when loop_db=0 fall=1
if fc > 0
  meas ac phase_fc find loop_deg at=fc
  let phase_margin_deg = 180 + phase_fc
  let fc_mhz = fc/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_mhz = $&fc_mhz"
end
let loop_gain_db = loop_db[0]
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
