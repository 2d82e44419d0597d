p1db: reference state, 2.4 GHz tone swept in power
* ----------------------------------------------------------------------------
* p1db.sp  input compression point at 2.4 GHz
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.param emf=0.02

* supply, enable and reference code
vdd      vdd     0   {vdd}
ven      enable  0   {vdd}
ren      enable  bias_en 100
vatt     code    0   0
ratt     code    att 100

* channel
xdut     rfin rfout att att att att att att bias_en vdd 0 ocatten

* 50 Ohm source and load
vsrc     source  0   dc 0 sin(0 {emf} 2.4G)
rsrc     source  rfin 50
rload    rfout   0   50

* fundamental by quadrature
bcos     qcos    0   v=v(rfout)*cos(2*3.14159265*2.4G*time)
bsin     qsin    0   v=v(rfout)*sin(2*3.14159265*2.4G*time)

.control
set num_threads=1
setplot const
* The sweep jumps from its small-signal point at -30 dBm to -20 dBm, where
* compression is still under 0.02 dB, and stops at the first point that
* compresses by 1 dB, because later points do not move the figure.
let emf_dbm = -30
let compression = 0
let small_gain = 0
echo "pin_dbm pout_dbm" > p1db.txt
while emf_dbm < 9
  let emf_v = 2 * sqrt(2 * 50 * 1e-3 * 10^(emf_dbm / 10))
  alterparam emf = $&emf_v
  reset
  tran 20p 20n 0 20p
  meas tran in_phase integ v(qcos) from=15.0n to=20.0n
  meas tran quadrature integ v(qsin) from=15.0n to=20.0n
  let amplitude = 2 / 5n * sqrt(in_phase^2 + quadrature^2)
  let pout = 10 * log10(amplitude^2 / 2 / 50 / 1e-3)
  echo "$&emf_dbm $&pout" >> p1db.txt
  set output_dbm = "$&pout"
  destroy
  if emf_dbm = -30
    let small_gain = $output_dbm - emf_dbm
    let emf_dbm = -20
  else
    let compression = small_gain - ($output_dbm - emf_dbm)
    let emf_dbm = emf_dbm + 2
  end
  if compression >= 1
    break
  end
end
.endc
.end
