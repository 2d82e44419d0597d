ron_loop: Ron replica loop gain and phase margin, Tian probe at the replica gate
* ----------------------------------------------------------------------------
* ron_loop.sp  Ron replica loop gain, gate drivers loaded
* ----------------------------------------------------------------------------
.include ../cells/ron_loop.sp

* ---------------------------------------------------------------- loads
* Section switches behind their 10 kOhm rhigh gate resistors, with drain and
* source at 0 V as in the chain. A Pi shunt pair is one device of twice the
* width.
.subckt switch_load gs gp vss ws=1u ns=1 wp=1u np=1
XRGS     gs     gsg   vss  rhigh w=0.5u l=3.27u b=0
XRGP     gp     gpg   vss  rhigh w=0.5u l=3.27u b=0
XMSE     vss    gsg   vss  vss  sg13_lv_nmos w={ws} l=0.13u ng={ns}
XMSH     vss    gpg   vss  vss  sg13_lv_nmos w={wp} l=0.13u ng={np}
.ends switch_load

* Six gate drivers powered from vgh, att inputs held at the reference state.
.subckt ron_load vgh vss att=0
vatt     level  vss   {att}
ratt5    level  att5  1k
ratt4    level  att4  1k
ratt3    level  att3  1k
ratt2    level  att2  1k
ratt1    level  att1  1k
ratt0    level  att0  1k
XGD5     att5   gs5   gp5  vgh  vss  gate_drv
XGD4     att4   gs4   gp4  vgh  vss  gate_drv
XGD3     att3   gs3   gp3  vgh  vss  gate_drv
XGD2     att2   gs2   gp2  vgh  vss  gate_drv
XGD1     att1   gs1   gp1  vgh  vss  gate_drv
XGD0     att0   gs0   gp0  vgh  vss  gate_drv
XSW5     gs5    gp5   vss  switch_load ws=240u ns=96 wp=420u np=168
XSW4     gs4    gp4   vss  switch_load ws=240u ns=96 wp=260u np=104
XSW3     gs3    gp3   vss  switch_load ws=170u ns=68 wp=75u  np=30
XSW2     gs2    gp2   vss  switch_load ws=170u ns=68 wp=40u  np=16
XSW1     gs1    gp1   vss  switch_load ws=60u  ns=24 wp=40u  np=16
XSW0     gs0    gp0   vss  switch_load ws=40u  ns=16 wp=20u  np=8
.ends ron_load

* supply and enable
vdd      vdd    0     {vdd}
ven      enable 0     {vdd}

* ---------------------------------------------------------------- probes
* The loop is cut between the follower output and the replica gate, which
* ron_loop_core brings out. The follower, the decoupling and the gate
* drivers stay on the driving side. Two copies take the two injections of
* the Tian probe.

* voltage injection
ren1     enable bias_en1 100
xcore1   bias_en1 vgh1 vdd 0 drive1 gate1 ron_loop_core
vprobe1  gate1  drive1 dc 0 ac 1
iprobe1  0      drive1 dc 0 ac 0
xload1   vgh1   0     ron_load

* current injection
ren2     enable bias_en2 100
xcore2   bias_en2 vgh2 vdd 0 drive2 gate2 ron_loop_core
vprobe2  gate2  drive2 dc 0 ac 0
iprobe2  0      drive2 dc 0 ac 1
xload2   vgh2   0     ron_load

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
let shift_mv = (v(drive2) - v(vgh2))*1e3
echo "shift_mv = $&shift_mv"
let target_mv = v(xcore2.target)*1e3
echo "target_mv = $&target_mv"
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
let tv = -v(drive1)/v(gate1)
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
