* ----------------------------------------------------------------------------
* att_chain.sp  six attenuator sections in signal order
* ----------------------------------------------------------------------------
.include att_pi8.sp
.include att_t2.sp
.include att_pi16.sp
.include att_t4.sp
.include att_t1.sp
.include att_t0p5.sp

.subckt att_chain rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 vss

* sections, large Pi bits on the source side
* The 0.5 and 1 dB bits are shunt arms on rfout, and gs1 and gs0 are left
* unused, because ocatten and the benches drive the whole port list.
XPI8   rfin  n8    l8   gs4 gp4 vss att_pi8
XT2    n8    n2         gs2 gp2 vss att_t2
XPI16  n2    n16   l16  gs5 gp5 vss att_pi16
XT4    n16   rfout      gs3 gp3 vss att_t4
XT1    rfout                gp1 vss att_t1
XT0P5  rfout                gp0 vss att_t0p5

* bleed, 20 kOhm
* Holds every chain node at 0 V when the source is AC coupled, because the
* reference state leaves all shunt arms open.
XRBL   rfin  vss   vss  rhigh w=0.5u l=6.66u b=0
.ends att_chain
