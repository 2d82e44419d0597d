* att_chain_small.spice  hand-written extraction for the sizer's wire reader
.subckt att_chain rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 vss
C0 rfin vss 6.0f
C1 n8 vss 10.0f
C2 vss xpi16_draina 3.5f
C3 xpi16_draina xpi16_draina_extra 2.0f
C4 xpi16_r2_1 vss 1.0f
C5 l16 vss 4.0f
C6 xpi16_lc vss 0.5f
C7 xt2_mid vss 2.0f
C8 xt2/drain vss 1.5fF
C9 n8 n2 7.0f
C10 rfout vss 0.008p
.ends att_chain
