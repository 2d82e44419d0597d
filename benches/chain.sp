chain: section chain with coils and gate drivers, reference state
* ----------------------------------------------------------------------------
* chain.sp  section chain insertion loss, 50 Ohm ports
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.include ../build/layout/chain_coils.sp

* supply and control
vdd      vdd    0   {vdd}
ven      enable 0   {vdd}
ren      enable bias_en 100
vatt     code   0   0
ratt     code   att 100

* chain, coils, drivers and their Ron loop
* Coil values come from ocatten.sp through make layout.
xchain   rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 0 att_chain
xl8      l8   n8    0  coil l={l8_coil} w={l8_track}
xl16     l16  n16   0  coil l={l16_coil} w={l16_track}
xgd5     att  gs5 gp5 vgh 0 gate_drv gs_nw=2.77u gs_pw=1.52u gp_nw=1.72u gp_nl=0.13u gp_pw=6.27u
xgd4     att  gs4 gp4 vgh 0 gate_drv gs_nw=5.20u gs_pw=2.54u gp_nw=1.10u gp_nl=0.13u gp_pw=2.88u
xgd3     att  gs3 gp3 vgh 0 gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.40u gp_nl=0.13u gp_pw=0.91u
xgd2     att  gs2 gp2 vgh 0 gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.15u gp_nl=0.27u gp_pw=0.88u
xgd1     att  gs1 gp1 vgh 0 gate_drv gs_nw=1.10u gs_pw=0.63u gp_nw=0.15u gp_nl=0.27u gp_pw=0.89u
xgd0     att  gs0 gp0 vgh 0 gate_drv gs_nw=0.84u gs_pw=0.49u gp_nw=0.15u gp_nl=0.33u gp_pw=1.18u
xron     bias_en vgh vdd 0 ron_loop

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
