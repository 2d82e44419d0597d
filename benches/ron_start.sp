ron_start: Ron replica loop start from power-down and gate-charge droop of a code change
* ----------------------------------------------------------------------------
* ron_start.sp  Ron loop start and code-change droop
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.include ../build/layout/chain_coils.sp

* supply ramp
vdd      vdd    0     pwl(0 0 1n 0 2n {vdd})

* enable
* Low for a power-down window, then a 100 ps edge at 200 ns.
ven      enable 0     pwl(0 0 200n 0 200.1n {vdd})
ren      enable bias_en 100

* code
* Mute through power-down and the start, as the sequencer holds it, then
* every bit released at 1.3 us and engaged again at 1.6 us.
vatt     code   0     pwl(0 {vdd} 1.3u {vdd} 1.3001u 0 1.6u 0 1.6001u {vdd})
ratt     code   att   100

* chain with its coils and gate drivers, wired as in ocatten
* The RF ports sit at 0 V through 50 Ohm, as the chain does in the channel.
xchain   rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 0 att_chain
xl8      l8     n8    0    coil l={l8_coil} w={l8_track}
xl16     l16    n16   0    coil l={l16_coil} w={l16_track}
xgd5     att    gs5   gp5  vgh 0 gate_drv gs_nw=2.77u gs_pw=1.52u gp_nw=1.72u gp_nl=0.13u gp_pw=6.27u
xgd4     att    gs4   gp4  vgh 0 gate_drv gs_nw=5.20u gs_pw=2.54u gp_nw=1.10u gp_nl=0.13u gp_pw=2.88u
xgd3     att    gs3   gp3  vgh 0 gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.40u gp_nl=0.13u gp_pw=0.91u
xgd2     att    gs2   gp2  vgh 0 gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.15u gp_nl=0.27u gp_pw=0.88u
xgd1     att    gs1   gp1  vgh 0 gate_drv gs_nw=1.10u gs_pw=0.63u gp_nw=0.15u gp_nl=0.27u gp_pw=0.89u
xgd0     att    gs0   gp0  vgh 0 gate_drv gs_nw=0.84u gs_pw=0.49u gp_nw=0.15u gp_nl=0.33u gp_pw=1.18u
rin      rfin   0     50
rout     rfout  0     50

* device under test
xloop    bias_en vgh vdd 0 ron_loop

.control
set num_threads=1
save v(bias_en) v(vgh) v(vdd) v(code) vdd#branch
tran 0.05n 1.9u 0 0.1n uic

let vmax = vecmax(v(bias_en))
let half = 0.5*vmax

* ---------------------------------------------------------------- power-down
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

* ---------------------------------------------------------------- start
* Judged against vgh just before the first code change.
meas tran t_en when v(bias_en)=half rise=1
meas tran v_final find v(vgh) at=1.28u
meas tran v_early find v(vgh) at=1.18u
let dev = abs(v(vgh) - v_final)/v_final * (time gt t_en) * (time lt 1.29e-6)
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

* ---------------------------------------------------------------- code changes
* Each change is judged from its code edge against the level 280 ns later.
* A change whose droop stays inside 1 % recovers at once, and one still
* outside 1 % at the end of its window gives the whole window.
let release_edge = 1.30005e-6
let engage_edge = 1.60005e-6
let release_end = 1.58e-6
let engage_end = 1.88e-6

* every bit released, 63 to 0
let release_before = 0
let release_low = 0
let release_level = 0
meas tran release_before find v(vgh) at=1.299u
meas tran release_low min v(vgh) from=1.3u to=1.58u
meas tran release_level find v(vgh) at=1.58u
let release_dev = abs(v(vgh) - release_level)/release_level * (time gt release_edge) * (time lt release_end)
let release_out = vecmax(release_dev)
let release_back = release_edge
if release_out > 0.01
  meas tran release_back when release_dev=0.01 fall=last
end

* every bit engaged, 0 to 63
let engage_before = 0
let engage_low = 0
let engage_level = 0
meas tran engage_before find v(vgh) at=1.599u
meas tran engage_low min v(vgh) from=1.6u to=1.88u
meas tran engage_level find v(vgh) at=1.88u
let engage_dev = abs(v(vgh) - engage_level)/engage_level * (time gt engage_edge) * (time lt engage_end)
let engage_out = vecmax(engage_dev)
let engage_back = engage_edge
if engage_out > 0.01
  meas tran engage_back when engage_dev=0.01 fall=last
end

if release_before > 0.5
  if engage_before > 0.5
    let droop_release_mv = (release_before - release_low)*1e3
    let droop_engage_mv = (engage_before - engage_low)*1e3
    let recover_release_ns = (release_back - release_edge)*1e9
    let recover_engage_ns = (engage_back - engage_edge)*1e9
    let release_pct = 0.1*droop_release_mv/release_before
    let engage_pct = 0.1*droop_engage_mv/engage_before
    let droop_mv = 0.5*(droop_release_mv + droop_engage_mv + abs(droop_release_mv - droop_engage_mv))
    let droop_pct = 0.5*(release_pct + engage_pct + abs(release_pct - engage_pct))
    let recover_ns = 0.5*(recover_release_ns + recover_engage_ns + abs(recover_release_ns - recover_engage_ns))
    echo "droop_release_mv = $&droop_release_mv"
    echo "droop_engage_mv = $&droop_engage_mv"
    echo "recover_release_ns = $&recover_release_ns"
    echo "recover_engage_ns = $&recover_engage_ns"
    echo "droop_mv = $&droop_mv"
    echo "droop_pct = $&droop_pct"
    echo "recover_ns = $&recover_ns"
  end
end
.endc
.end
