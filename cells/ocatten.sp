* ----------------------------------------------------------------------------
* ocatten.sp  transmit channel top
* ----------------------------------------------------------------------------
.include att_chain.sp
.include coil.sp
.include gate_drv.sp
.include drv_amp.sp
.include bias.sp
.include ron_loop.sp

.subckt ocatten rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd vss

* section chain, drawn core
XCHAIN rfin  chain l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 vss att_chain

* phase coils, 0.549 and 2.944 nH from the sizer
* A 3 um track, because in series with R2 their Q hardly matters, and the
* narrow spiral has about 40 % less capacitance to substrate.
XL8    l8    n8    vss   coil l=0.549n w=3u
XL16   l16   n16   vss   coil l=2.944n w=3u

* gate drivers, bit 0 is 0.5 dB
* Their high level is vgh from the Ron loop, so every switch's on-resistance
* follows the rppd sheet. In power-down vgh returns to vdd and mute holds.
* Each bit's output stages are sized for its own gate load, so that every
* section crosses at the same time whatever its switch width.
XGD5   att5  gs5   gp5  vgh vss gate_drv gs_nw=2.77u gs_pw=1.52u gp_nw=1.72u gp_nl=0.13u gp_pw=6.27u
XGD4   att4  gs4   gp4  vgh vss gate_drv gs_nw=5.20u gs_pw=2.54u gp_nw=1.10u gp_nl=0.13u gp_pw=2.88u
XGD3   att3  gs3   gp3  vgh vss gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.40u gp_nl=0.13u gp_pw=0.91u
XGD2   att2  gs2   gp2  vgh vss gate_drv gs_nw=3.09u gs_pw=1.68u gp_nw=0.15u gp_nl=0.27u gp_pw=0.88u
XGD1   att1  gs1   gp1  vgh vss gate_drv gs_nw=1.10u gs_pw=0.63u gp_nw=0.15u gp_nl=0.27u gp_pw=0.89u
XGD0   att0  gs0   gp0  vgh vss gate_drv gs_nw=0.84u gs_pw=0.49u gp_nw=0.15u gp_nl=0.33u gp_pw=1.18u

* driver input coil, 1.3 nH
* Makes the driver's input capacitance one half of a 50 Ohm low-pass
* section. A larger coil gives more gain at 4 GHz and less RMS phase, but
* at 1.9 nH the RMS amplitude error reached 0.65 dB at ss_cold_bcs. It is
* a lumped model outside the drawn core, like the Pi coils.
XLIN   chain drvin vss   coil l=1.3n

* driver and its bias
XAMP   drvin rfout vbp  vdd vss drv_amp
XBIAS  bias_en vbp vdd  vss bias

* switch on-resistance loop
XRON   bias_en vgh vdd  vss ron_loop
.ends ocatten
