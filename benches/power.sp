power: channel and sequencer as kit cells, active then powered down
* ----------------------------------------------------------------------------
* power.sp  supply current with the clock running
* ----------------------------------------------------------------------------
.include ../cells/ocatten.sp
.include ../build/flow/sequencer_routed.sp

* The sequencer is its routed netlist, with the clock tree and each net's
* extracted wire capacitance. The ungated clock net and its two synchroniser
* flops run through power-down.

* supply
vdd      vdd     0   {vdd}

* clock, reset, enable and reference code
* en is high from 150 to 600 ns. The clock runs on through power-down,
* because only its two synchroniser flops see it there.
vclk     clkdrive 0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rstdrive 0  pwl(0 0 100n 0 100.1n {vdd})
ven      endrive 0   pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcode    code    0   0
rclk     clkdrive clk   100
rrst     rstdrive rst_n 100
ren      endrive en     100

* sequencer and channel
xseq     clk rst_n en code code code code code code att5 att4 att3 att2 att1 att0 bias_en ready vdd 0 sequencer_cells
xdut     rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd 0 ocatten
rsrc     rfin    0   50
rload    rfout   0   50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) vdd
tran 20p 1200n 0 50p
meas tran supply_v find v(vdd) at=10n
echo "vdd_v $&supply_v" > power.facts
echo "active_from_ns 400" >> power.facts
echo "active_to_ns 600" >> power.facts
echo "off_from_ns 900" >> power.facts
echo "off_to_ns 1190" >> power.facts
let supply = -i(vdd)
wrdata power.txt supply
.endc
.end
