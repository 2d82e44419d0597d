ron_start: Ron replica loop start from power-down and gate-charge droop
* ----------------------------------------------------------------------------
* ron_start.sp  Ron loop start from power-down
* ----------------------------------------------------------------------------
.include ../cells/ron_loop.sp

* ---------------------------------------------------------------- loads
.subckt switch_load gs gp vss ws=1u ns=1 wp=1u np=1
XRGS     gs     gsg   vss  rhigh w=0.5u l=3.27u b=0
XRGP     gp     gpg   vss  rhigh w=0.5u l=3.27u b=0
XMSE     vss    gsg   vss  vss  sg13_lv_nmos w={ws} l=0.13u ng={ns}
XMSH     vss    gpg   vss  vss  sg13_lv_nmos w={wp} l=0.13u ng={np}
.ends switch_load

* The 16 dB bit has its own input, so that its shunt gates can be charged
* from vgh after the start.
.subckt ron_load vgh vss att5 level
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

* supply ramp
vdd      vdd    0     pwl(0 0 1n 0 2n {vdd})

* enable
* Low for a power-down window, then a 100 ps edge at 200 ns.
ven      enable 0     pwl(0 0 200n 0 200.1n {vdd})
ren      enable bias_en 100

* 16 dB bit engaged at 1.4 us, the others held in the reference state
vatt5    att5_src 0   pwl(0 0 1.4u 0 1.4001u {vdd})
ratt5    att5_src att5 1k
vlevel   level  0     0

* device under test
xloop    bias_en vgh vdd 0 ron_loop
xload    vgh    0     att5 level ron_load

.control
set num_threads=1
save v(bias_en) v(vgh) v(vdd) vdd#branch
tran 0.05n 1.6u 0 0.1n uic

let vmax = vecmax(v(bias_en))
let half = 0.5*vmax

* power-down current at the end of the window before the enable
meas tran pd_avg avg vdd#branch from=150n to=195n
let pd_ua = -pd_avg*1e6
echo "pd_ua = $&pd_ua"

* vgh must sit on vdd in power-down, so that the mute state holds
let pd_vdd = 0
meas tran pd_vdd find v(vdd) at=195n
meas tran pd_vgh find v(vgh) at=195n
if pd_vdd > 0.5
  let pd_drop_mv = (pd_vdd - pd_vgh)*1e3
  echo "pd_drop_mv = $&pd_drop_mv"
end

* start, judged against vgh 1 us after the enable
meas tran t_en when v(bias_en)=half rise=1
meas tran v_final find v(vgh) at=1.2u
meas tran v_early find v(vgh) at=1.1u
let dev = abs(v(vgh) - v_final)/v_final * (time gt t_en) * (time lt 1.3e-6)
let t_in = 0
meas tran t_in when dev=0.01 fall=last
let drift = abs(v_final - v_early)
if t_in > 0
  if v_final > 0.5
    if drift < 1m
      let start_ns = (t_in - t_en)*1e9
      echo "start_ns = $&start_ns"
    end
  end
end
echo "vgh_final_v = $&v_final"

* droop when the 16 dB shunt gates charge from vgh
let v_before = 0
meas tran v_before find v(vgh) at=1.399u
let v_low = 0
meas tran v_low min v(vgh) from=1.4u to=1.6u
if v_before > 0.5
  let droop_mv = (v_before - v_low)*1e3
  echo "droop_mv = $&droop_mv"
end
.endc
.end
