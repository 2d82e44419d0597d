startup: bias start and re-arm from power-down
* ----------------------------------------------------------------------------
* startup.sp  bias start from power-down and re-arm
* ----------------------------------------------------------------------------

* supply ramp
* The driver has its own source, so its current is read apart from the bias.
vdd      vdd       0   pwl(0 0 1n 0 2n {vdd})
vdrv     vdd_drv   0   pwl(0 0 1n 0 2n {vdd})

* enable
* High at 100 ns, then a 10 ns low pulse at 600 ns to check the re-arm.
ven      enable    0   pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0 610n 0 610.1n {vdd})
ren      enable    bias_en  100

* device under test
xbias    bias_en   vbp  vdd  0  bias
xdriver  in_port   out_port  vbp  vdd_drv  0  drv_amp

* 50 Ohm terminations
rin      in_port   0   50
rout     out_port  0   50

.control
set num_threads=1
save v(bias_en) v(vdd) vdrv#branch vdd#branch
tran 0.05n 1.2u 0 0.1n uic

let idrv = -i(vdrv)
let itotal = -i(vdrv) - i(vdd)
let half = 0.5*vecmax(v(vdd))

* power-down current before the enable
meas tran pd_avg avg itotal from=80n to=95n
let pd_ua = pd_avg*1e6
echo "pd_ua = $&pd_ua"

* first start, judged against the current 1 us later
meas tran t_en1  when v(bias_en)=half rise=1
meas tran i_end1 find idrv at=1100n
let first = idrv * (time lt 595e-9)
let thr1 = 0.9*i_end1
meas tran t_901 when first=thr1 rise=last
if i_end1 >= 1m
  let start_ns = (t_901 - t_en1)*1e9
  echo "start_ns = $&start_ns"
end

* re-arm after a 10 ns power-down pulse
meas tran t_en2  when v(bias_en)=half rise=2
meas tran i_end2 find idrv at=1190n
let second = idrv * (time gt 605e-9)
let thr2 = 0.9*i_end2
meas tran t_902 when second=thr2 rise=last
if i_end2 >= 1m
  let restart_ns = (t_902 - t_en2)*1e9
  echo "restart_ns = $&restart_ns"
end

meas tran i_on find idrv at=590n
let idrv_ma = i_on*1e3
echo "idrv_ma = $&idrv_ma"
.endc
.end
