chain_core: drawn section chain with its coils, reference state
* ----------------------------------------------------------------------------
* chain_core.sp  extracted chain insertion loss, 50 Ohm ports
* ----------------------------------------------------------------------------
.include ../cells/att_chain.sp
.include ../cells/coil.sp
.include ../build/layout/chain_coils.sp
.include ../cells/ron_loop.sp

* coils, values taken from ocatten.sp by make layout
xchain   rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 0 att_chain
xl8      l8   n8    0  coil l={l8_coil} w={l8_track}
xl16     l16  n16   0  coil l={l16_coil} w={l16_track}

* reference state: series gates high, shunt gates low
* The series gates sit at vgh from the Ron loop, as the gate drivers hold
* them in the channel.
vdd      vdd    0   {vdd}
ven      enable 0   {vdd}
ren      enable bias_en 100
xron     bias_en high vdd 0 ron_loop
rgs5     high   gs5 1k
rgs4     high   gs4 1k
rgs3     high   gs3 1k
rgs2     high   gs2 1k
rgs1     high   gs1 1k
rgs0     high   gs0 1k
rgp5     gp5    0   1k
rgp4     gp4    0   1k
rgp3     gp3    0   1k
rgp2     gp2    0   1k
rgp1     gp1    0   1k
rgp0     gp0    0   1k

* 50 Ohm ports
vin      rfin   0   dc 0 ac 1 portnum 1 z0 50
vout     rfout  0   dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 31 1G 4G
let Rbase = 50
wrs2p chain.s2p
.endc
.end
