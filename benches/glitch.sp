glitch: channel and sequencer, code changes while active at 2.4 GHz
* ----------------------------------------------------------------------------
* glitch.sp  output envelope through code changes
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.param emf=0.0632

* supply
vdd      vdd     0   {vdd}

* clock, reset and enable
vclk     clk     0   pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rst_n   0   pwl(0 0 100n 0 100.1n {vdd})
ven      en      0   pwl(0 0 100n 0 100.1n {vdd})

* ----------------------------------------------------------------------------
* code schedule
* ----------------------------------------------------------------------------
* The code moves on clk's falling edge, half a clock ahead of the sampling
* edge. Code 15 is applied at wake-up, and each later change is 40 ns apart.
*
*   300 ns  16          carry 15 to 16
*   340 ns  15          and back
*   380 ns  16, 32      one clock apart from 15
*   430 ns  31
*   470 ns  32          carry 31 to 32
*   510 ns  31          and back
*   550 ns  0, 32       one clock apart from 31
*   600 ns  63
*   640 ns  0           63 to 0
*   680 ns  63          0 to 63
*   720 ns  random stream, 16 codes
*
* The stream is random.Random(1).randrange(64) drawn 16 times in Python:
* 17 8 32 15 63 57 60 48 26 12 62 3 49 55 0 57.
vcode5   code5   0   pwl(0 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0 470n 0
+                    470.1n {vdd} 510n {vdd} 510.1n 0 560n 0 560.1n {vdd} 640n
+                    {vdd} 640.1n 0 680n 0 680.1n {vdd} 720n {vdd} 720.1n 0
+                    800n 0 800.1n {vdd} 840n {vdd} 840.1n 0 880n 0 880.1n
+                    {vdd} 1040n {vdd} 1040.1n 0 1120n 0 1120.1n {vdd} 1160n
+                    {vdd} 1160.1n 0 1200n 0 1200.1n {vdd} 1280n {vdd} 1280.1n
+                    0 1320n 0 1320.1n {vdd})
vcode4   code4   0   pwl(0 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0 380n 0
+                    380.1n {vdd} 390n {vdd} 390.1n 0 430n 0 430.1n {vdd} 470n
+                    {vdd} 470.1n 0 510n 0 510.1n {vdd} 550n {vdd} 550.1n 0
+                    600n 0 600.1n {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n
+                    {vdd} 760n {vdd} 760.1n 0 880n 0 880.1n {vdd} 1080n {vdd}
+                    1080.1n 0 1120n 0 1120.1n {vdd} 1160n {vdd} 1160.1n 0
+                    1200n 0 1200.1n {vdd} 1280n {vdd} 1280.1n 0 1320n 0
+                    1320.1n {vdd})
vcode3   code3   0   pwl(0 {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd} 380n
+                    {vdd} 380.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0
+                    510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n
+                    {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd} 720n {vdd}
+                    720.1n 0 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 840n 0
+                    840.1n {vdd} 1000n {vdd} 1000.1n 0 1040n 0 1040.1n {vdd}
+                    1160n {vdd} 1160.1n 0 1320n 0 1320.1n {vdd})
vcode2   code2   0   pwl(0 {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd} 380n
+                    {vdd} 380.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0
+                    510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n
+                    {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd} 720n {vdd}
+                    720.1n 0 840n 0 840.1n {vdd} 920n {vdd} 920.1n 0 960n 0
+                    960.1n {vdd} 1000n {vdd} 1000.1n 0 1080n 0 1080.1n {vdd}
+                    1160n {vdd} 1160.1n 0 1240n 0 1240.1n {vdd} 1280n {vdd}
+                    1280.1n 0)
vcode1   code1   0   pwl(0 {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd} 380n
+                    {vdd} 380.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0
+                    510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n
+                    {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd} 720n {vdd}
+                    720.1n 0 840n 0 840.1n {vdd} 920n {vdd} 920.1n 0 1040n 0
+                    1040.1n {vdd} 1080n {vdd} 1080.1n 0 1120n 0 1120.1n {vdd}
+                    1200n {vdd} 1200.1n 0 1240n 0 1240.1n {vdd} 1280n {vdd}
+                    1280.1n 0)
vcode0   code0   0   pwl(0 {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd} 380n
+                    {vdd} 380.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0
+                    510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n
+                    {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd} 760n {vdd}
+                    760.1n 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1160n 0
+                    1160.1n {vdd} 1280n {vdd} 1280.1n 0 1320n 0 1320.1n
+                    {vdd})

* ----------------------------------------------------------------------------
* sequencer under Icarus
* ----------------------------------------------------------------------------
* Bridge and model delays are set, because the XSPICE default of 1 ns is a
* tenth of the clock period.
.model to_logic  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=10p)
ain   [code5 code4 code3 code2 code1 code0 en rst_n clk]
+     [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk] to_logic
aseq  [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_n d_clk]
+     [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0] sequencer
aout  [d_ready d_bias_en d_att5 d_att4 d_att3 d_att2 d_att1 d_att0]
+     [ready bias_en att5 att4 att3 att2 att1 att0] to_analog

* ----------------------------------------------------------------------------
* channel, 50 Ohm source and load, -20 dBm available
* ----------------------------------------------------------------------------
xdut     rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd 0 ocatten
vsrc     source  0   dc 0 sin(0 {emf} 2.4G)
rsrc     source  rfin 50
rload    rfout   0   50

.control
set num_threads=1
save rfout xdut.vgh clk ready att5 att4 att3 att2 att1 att0
* reltol 1e-3 as in the wake and function benches, which kept their figures
* and halved their run time
option reltol=1e-3
tran 10p 1360n 0 10p

* uniform 10 ps samples for the envelope
linearize rfout xdut.vgh clk ready att5 att4 att3 att2 att1 att0
set wr_singlescale
set wr_vecnames
wrdata glitch.txt rfout xdut.vgh clk ready att5 att4 att3 att2 att1 att0
.endc
.end
