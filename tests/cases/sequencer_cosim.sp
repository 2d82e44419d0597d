sequencer d_cosim smoke test
* ----------------------------------------------------------------------------
* sequencer_cosim.sp  Icarus sequencer under d_cosim in ngspice
* ----------------------------------------------------------------------------
* Run from the repository root after `make -f rtl/rtl.mk rtl-cosim`:
*   ngspice -b tests/cases/sequencer_cosim.sp
* The system spinit already loads digital.cm (d_cosim and the bridges), so no
* .spiceinit is needed. The model path is relative to the repository root.

.param vdd = 1.2
.param half = {vdd/2}

* ------------------------------------------------------------ stimulus
* Reset for 12 clocks, wake at 200 ns, a 50 ns en gap at 500 ns, sleep at 800 ns
vclk   clk   0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst   rst_n 0 pwl(0 0 125n 0 125.1n {vdd})
ven    en    0 pwl(0 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0 550n 0 550.1n {vdd}
+                  800n {vdd} 800.1n 0)

* code = 010101
vcode5 code5 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}

* ------------------------------------------------------------ bridges
* Thresholds at 1/3 and 2/3 of the supply. Every delay is set explicitly
* because the XSPICE default of 1 ns is a tenth of the clock period.
.model to_logic   adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={half}
+                            input_load=1f t_rise=50p t_fall=50p)
.model sequencer  d_cosim(simulation="ivlng" sim_args=["build/rtl/sequencer_cosim.vvp"]
+                         delay=10p)

* Vectors are listed msb first: in[8:0] = {code[5:0], en, rst_n, clk}
* and out[7:0] = {ready, bias_en, att[5:0]}.
ain  [code5 code4 code3 code2 code1 code0 en rst_n clk]
+    [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk] to_logic
aseq [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk]
+    [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0] sequencer
aout [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0]
+    [ready bias_en att5 att4 att3 att2 att1 att0] to_analog

.control
set num_threads=1
save clk rst_n en ready bias_en att5 att4 att3 att2 att1 att0
tran 10p 1000n

* Sentinels, so that a failed measure is caught instead of left stale
let t_bias_on  = -1
let t_unmute   = -1
let t_ready    = -1
let t_mute     = -1
let t_unmute2  = -1
let t_mute2    = -1
let t_bias_off = -1
let gap_bias   = -1
let rst_att    = -1
let rst_bias   = -1
let rst_ready  = -1
let code_att   = -1

* Reset, outputs after 11 clocks with rst_n low
meas tran rst_att   find v(att5)    at=115n
meas tran rst_bias  find v(bias_en) at=115n
meas tran rst_ready find v(ready)   at=115n

* Wake-up
meas tran t_bias_on when v(bias_en)=0.6 rise=1
meas tran t_unmute  when v(att5)=0.6 fall=1 td=150n
meas tran t_ready   when v(ready)=0.6 rise=1
meas tran code_att  find v(att4) at=450n

* en gap of 50 ns
meas tran t_mute    when v(att5)=0.6 rise=1 td=450n
meas tran gap_bias  min v(bias_en) from=450n to=780n
meas tran t_unmute2 when v(att5)=0.6 fall=1 td=560n

* Power-down
meas tran t_mute2    when v(att5)=0.6 rise=1 td=780n
meas tran t_bias_off when v(bias_en)=0.6 fall=1 td=450n

let t_bias_on_ns      = t_bias_on / 1n
let t_unmute_ns       = t_unmute / 1n
let settle_clocks     = (t_unmute - t_bias_on) / 10n
let ready_delay_ns    = (t_ready - t_unmute) / 1n
let mute_delay_ns     = (t_mute - 500n) / 1n
let settle_clocks_gap = (t_unmute2 - t_mute) / 10n
let mute_delay2_ns    = (t_mute2 - 800n) / 1n
let hold_clocks       = (t_bias_off - t_mute2) / 10n

let failures = 0
if t_bias_on < 0 | t_unmute < 0 | t_ready < 0 | t_mute < 0 | t_unmute2 < 0 | t_mute2 < 0 | t_bias_off < 0
  let failures = failures + 1
end
if rst_att < 1.1 | rst_bias > 0.1 | rst_ready > 0.1
  let failures = failures + 1
end
if abs(settle_clocks - 10) > 0.05 | abs(hold_clocks - 8) > 0.05
  let failures = failures + 1
end
if ready_delay_ns < -0.01 | ready_delay_ns > 0.01 | code_att < 1.1
  let failures = failures + 1
end
if gap_bias < 1.1 | settle_clocks_gap < 10
  let failures = failures + 1
end

echo "rst_att_v = $&rst_att"
echo "rst_bias_en_v = $&rst_bias"
echo "rst_ready_v = $&rst_ready"
echo "t_bias_on_ns = $&t_bias_on_ns"
echo "t_unmute_ns = $&t_unmute_ns"
echo "settle_clocks = $&settle_clocks"
echo "ready_delay_ns = $&ready_delay_ns"
echo "att4_on_v = $&code_att"
echo "mute_delay_ns = $&mute_delay_ns"
echo "gap_bias_en_min_v = $&gap_bias"
echo "settle_clocks_gap = $&settle_clocks_gap"
echo "mute_delay2_ns = $&mute_delay2_ns"
echo "hold_clocks = $&hold_clocks"
echo "failures = $&failures"
.endc

.end
