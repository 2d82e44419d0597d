amp: driver and bias, small-signal S-parameters
* ----------------------------------------------------------------------------
* amp.sp  driver two-port and supply current
* ----------------------------------------------------------------------------

.include ../cells/coil.sp

* supply and enable
vdd      vdd       0   {vdd}
ven      enable    0   {vdd}
ren      enable    bias_en  100

* device under test
* The input coil is the one the channel top places ahead of the driver, so
* S11 and mu are those of the matched input.
xbias    bias_en   vbp  vdd  0  bias
xlin     in_port   in_coil   0    coil l=1.3n
xdriver  in_coil   out_port  vbp  vdd  0  drv_amp

* 50 Ohm ports
vin      in_port   0   dc 0 ac 1 portnum 1 z0 50
vout     out_port  0   dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"

sp dec 40 0.1G 20G
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s22_db = db(s_2_2)
meas sp s21_4g_db  find s21_db at=4e9
meas sp s21_1g_db  find s21_db at=1e9
meas sp s11_max_db max  s11_db from=1e9 to=4e9
meas sp s22_max_db max  s22_db from=1e9 to=4e9

* input impedance for the attenuator sizer
let zin_re = real(50*(1+s_1_1)/(1-s_1_1))
let zin_im = imag(50*(1+s_1_1)/(1-s_1_1))
meas sp zin_re_1g    find zin_re at=1e9
meas sp zin_im_1g    find zin_im at=1e9
meas sp zin_re_2g4   find zin_re at=2.4e9
meas sp zin_im_2g4   find zin_im at=2.4e9
meas sp zin_re_4g    find zin_re at=4e9
meas sp zin_im_4g    find zin_im at=4e9

let Rbase = 50
wrs2p amp.s2p
.endc
.end
