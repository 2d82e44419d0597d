wake: channel and sequencer, 2.4 GHz tone, enable, gap and re-enable
* ----------------------------------------------------------------------------
* wake.sp  enable to settled output envelope
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.param emf=0.0632

* supply
vdd      vdd     0   {vdd}

* clock, reset, enable and reference code
* en rises at 200 ns, drops for a 50 ns gap at 550 ns, drops again at 950 ns
* and returns at 1040 ns. The synchroniser sees that edge just after HOLD has
* ended, so bias_en drops for about one clock before the last wake-up.
* rst_n falls at 1400 ns with the channel on, which must mute at once and
* drop bias_en MUTE_CYCLES clocks later.
vclk     clk     0   pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rst_n   0   pwl(0 0 100n 0 100.1n {vdd} 1400n {vdd} 1400.1n 0)
ven      en      0   pwl(0 0 200n 0 200.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n {vdd}
+                        950n {vdd} 950.1n 0 1040n 0 1040.1n {vdd})
vcode    code    0   0

* sequencer under Icarus
* Bridge and model delays are set, because the XSPICE default of 1 ns is a
* tenth of the clock period.
.model to_logic  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=10p)
ain   [code code code code code code en rst_n clk]
+     [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk] to_logic
aseq  [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk]
+     [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0] sequencer
aout  [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0]
+     [ready bias_en att5 att4 att3 att2 att1 att0] to_analog

* channel, 50 Ohm source and load, -20 dBm available
xdut     rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd 0 ocatten
vsrc     source  0   dc 0 sin(0 {emf} 2.4G)
rsrc     source  rfin 50
rload    rfout   0   50

* reference copy
* Held in the reference state with the bias on from a static source. Its
* gain is the yardstick for the settled gain, so a channel that woke with
* an unbiased driver cannot pass on relative steps alone. d_cosim's Icarus
* run can't serve a second analysis, so no .sp is run beside the transient.
xref     refin refout 0 0 0 0 0 0 refen vdd 0 ocatten
venref   refen   0   {vdd}
vrefsrc  refsource 0 dc 0 sin(0 {emf} 2.4G)
rrefsrc  refsource refin 50
rrefload refout  0   50
brefcos  rcos    0   v=v(refout)*cos(2*3.14159265*2.4G*time)
brefsin  rsin    0   v=v(refout)*sin(2*3.14159265*2.4G*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout bias_en rcos rsin
* This transient runs at reltol 1e-3, which halved its time at tt with the
* same figures. The power bench stays at 1e-4, because its power-down
* current moved 10 % at 1e-3.
option reltol=1e-3
tran 20p 1520n 0 20p

meas tran reference_in integ v(rcos) from=500n to=550n
meas tran reference_quad integ v(rsin) from=500n to=550n
let reference_gain = 20 * log10(2 * 2 / 50n * sqrt(reference_in^2 + reference_quad^2) / 0.0632)
meas tran bias_off_s when v(bias_en)=0.6 fall=1 td=950n
meas tran bias_on_s when v(bias_en)=0.6 rise=1 td=960n
meas tran reset_off_s when v(bias_en)=0.6 fall=1 td=1400n
let bias_off_ns = bias_off_s * 1e9
let bias_on_ns = bias_on_s * 1e9
let reset_off_ns = reset_off_s * 1e9
echo "reference_gain_db $&reference_gain" > wake.facts
echo "bias_off_ns $&bias_off_ns" >> wake.facts
echo "bias_on_ns $&bias_on_ns" >> wake.facts
echo "tone_hz 2.4e9" >> wake.facts
echo "source_emf_v 0.0632" >> wake.facts
echo "enable1_ns 200" >> wake.facts
echo "end1_ns 550" >> wake.facts
echo "enable2_ns 600" >> wake.facts
echo "end2_ns 950" >> wake.facts
echo "enable3_ns 1040" >> wake.facts
echo "end3_ns 1390" >> wake.facts
echo "reset_ns 1400" >> wake.facts
echo "reset_bias_off_ns $&reset_off_ns" >> wake.facts
wrdata wake.txt v(rfout)
.endc
.end
