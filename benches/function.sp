function: channel and sequencer, coded steps at 2.4 GHz
* ----------------------------------------------------------------------------
* function.sp  codes 0 to 63 applied through the sequencer
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.param emf=0.0632

* supply
vdd      vdd     0   {vdd}

* clock, reset and enable
vclk     clk     0   pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rst_n   0   pwl(0 0 100n 0 100.1n {vdd})
ven      en      0   pwl(0 0 150n 0 150.1n {vdd})

* code steps, 60 ns each from 400 ns: 0 1 2 4 8 16 32 63
vcode0   code0   0   pwl(0 0 460n 0 460.1n {vdd} 520n {vdd} 520.1n 0 820n 0 820.1n {vdd})
vcode1   code1   0   pwl(0 0 520n 0 520.1n {vdd} 580n {vdd} 580.1n 0 820n 0 820.1n {vdd})
vcode2   code2   0   pwl(0 0 580n 0 580.1n {vdd} 640n {vdd} 640.1n 0 820n 0 820.1n {vdd})
vcode3   code3   0   pwl(0 0 640n 0 640.1n {vdd} 700n {vdd} 700.1n 0 820n 0 820.1n {vdd})
vcode4   code4   0   pwl(0 0 700n 0 700.1n {vdd} 760n {vdd} 760.1n 0 820n 0 820.1n {vdd})
vcode5   code5   0   pwl(0 0 760n 0 760.1n {vdd})

* sequencer under Icarus
.model to_logic  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=10p)
ain   [code5 code4 code3 code2 code1 code0 en rst_n clk]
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

* fundamental by quadrature
bcos     qcos    0   v=v(rfout)*cos(2*3.14159265*2.4G*time)
bsin     qsin    0   v=v(rfout)*sin(2*3.14159265*2.4G*time)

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
save rfout qcos qsin rcos rsin
* This transient runs at reltol 1e-3, which halved its time at tt with the
* same figures. The power bench stays at 1e-4, because its power-down
* current moved 10 % at 1e-3.
option reltol=1e-3
tran 20p 880n 0 20p

meas tran reference_in integ v(rcos) from=440n to=460n
meas tran reference_quad integ v(rsin) from=440n to=460n
let reference_gain = 20 * log10(2 * 2 / 20n * sqrt(reference_in^2 + reference_quad^2) / 0.0632)
echo "reference_gain_db $&reference_gain" > function.facts
echo "source_emf_v 0.0632" >> function.facts
echo "code amplitude_v" > function.txt
* Each window is the last 20 ns of a 60 ns step, 48 whole periods.
compose stops values 460n 520n 580n 640n 700n 760n 820n 880n
compose codes values 0 1 2 4 8 16 32 63
let index = 0
while index < 8
  let stop = stops[index]
  let begin = stop - 20n
  meas tran in_phase integ v(qcos) from=$&begin to=$&stop
  meas tran quadrature integ v(qsin) from=$&begin to=$&stop
  let amplitude = 2 / 20n * sqrt(in_phase^2 + quadrature^2)
  let code = codes[index]
  echo "$&code $&amplitude" >> function.txt
  let index = index + 1
end
.endc
.end
