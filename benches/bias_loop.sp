bias_loop: reference loop gain and phase margin, Tian probe at the compare node
* ----------------------------------------------------------------------------
* bias_loop.sp  bias reference loop gain, driver loaded
* ----------------------------------------------------------------------------
.include ../cells/coil.sp
.include ../cells/bias.sp

* supply and enable
vdd      vdd       0   {vdd}
ven      enable    0   {vdd}

* ---------------------------------------------------------------- probes
* The loop is cut between compare and the gate of XMN2, which bias_core
* brings out. The main loop and the positive loop through XMP1 both pass
* there, and only the local Miller loop around XMN1 stays closed. Cut at the replica gate instead, the loop that is
* left open holds that positive loop, is itself unstable, and gives a
* return ratio of the wrong sign. Two copies of the loaded bias take the
* two injections of the Tian probe in one analysis, so no reset is needed.

* voltage injection
ren1     enable    bias_en1  100
xcore1   bias_en1  vbp1 vdd 0 compare1 sense1 bias_core
vprobe1  sense1    compare1  dc 0 ac 1
iprobe1  0         compare1  dc 0 ac 0
xlin1    in1       in_coil1  0  coil l=1.3n
xdriver1 in_coil1  out1  vbp1  vdd  0  drv_amp
rin1     in1       0   50
rout1    out1      0   50

* current injection
ren2     enable    bias_en2  100
xcore2   bias_en2  vbp2 vdd 0 compare2 sense2 bias_core
vprobe2  sense2    compare2  dc 0 ac 0
iprobe2  0         compare2  dc 0 ac 1
xlin2    in2       in_coil2  0  coil l=1.3n
xdriver2 in_coil2  out2  vbp2  vdd  0  drv_amp
rin2     in2       0   50
rout2    out2      0   50

.control
set num_threads=1
op
* both copies draw from vdd
let idd_ma = -i(vdd)*500
echo "idd_ma = $&idd_ma"

ac dec 40 1k 10G

* return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(compare1)/v(sense1)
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
