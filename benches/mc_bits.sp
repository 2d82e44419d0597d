mc_bits: whole channel, every code at 2.4 GHz
* ----------------------------------------------------------------------------
* mc_bits.sp  code table at 2.4 GHz for mismatch samples
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp

* supply, enable and code
vdd      vdd     0   {vdd}
ven      enable  0   {vdd}
ren      enable  bias_en 100
vatt5    code5   0   0
vatt4    code4   0   0
vatt3    code3   0   0
vatt2    code2   0   0
vatt1    code1   0   0
vatt0    code0   0   0
ratt5    code5   att5 100
ratt4    code4   att4 100
ratt3    code3   att3 100
ratt2    code2   att2 100
ratt1    code1   att1 100
ratt0    code0   att0 100

* channel
xdut     rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd 0 ocatten

* 50 Ohm ports
vin      rfin   0   dc 0 ac 1 portnum 1 z0 50
vout     rfout  0   dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------- Ron check
* A section switch of 10 um and one strip at 1 mV, the switch gate at the
* channel's own vgh, as in the ron_loop bench. Both have mm_ok=0, so each
* sample reads the error of its own loop, and a loop that did not settle
* on its target shows here even when the operating point came from the
* transient fallback.
bcg      check_gate   0  v = v(xdut.vgh)
vcd      check_drain  0  dc 1m
vcs      check_strip  0  dc 1m
XMCHK    check_drain  check_gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 mm_ok=0
XRCHK    check_strip  0 0 rppd w=4u l=1.425u b=0 mm_ok=0

.control
set num_threads=1
op
let ron = v(check_drain)/(-i(vcd))
let rstrip = v(check_strip)/(-i(vcs))
let ron_error_pct = 100*(ron/rstrip - 1)
let ron_error_abs_pct = abs(ron_error_pct)
echo "ron_error_pct = $&ron_error_pct"
echo "ron_error_abs_pct = $&ron_error_abs_pct"
let supply = v(vdd)
setplot const
let high = op1.supply
let code = 0
echo "code gain_db phase_deg" > codes.txt
while code < 64
  let rest = code
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt0 dc = $&level
  let rest = floor(rest / 2)
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt1 dc = $&level
  let rest = floor(rest / 2)
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt2 dc = $&level
  let rest = floor(rest / 2)
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt3 dc = $&level
  let rest = floor(rest / 2)
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt4 dc = $&level
  let rest = floor(rest / 2)
  let level = high * (rest - 2 * floor(rest / 2))
  alter vatt5 dc = $&level
  sp lin 1 2.4G 2.4G
  let gain = db(s_2_1)
  let phase = 57.29577951 * ph(s_2_1)
  echo "$&code $&gain $&phase" >> codes.txt
  destroy
  let code = code + 1
end
.endc
.end
