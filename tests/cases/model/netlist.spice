* netlist.spice  listed blocks as signoff supplies them, bodies left out
.subckt att_chain rfin rfout l8 n8 l16 n16 gs5 gs4 gs3 gs2 gs1 gs0 gp5 gp4 gp3 gp2 gp1 gp0 vss
.ends att_chain
.subckt gate_drv att gs gp vdd vss
.ends gate_drv
.subckt drv_amp in out vbp vdd vss
.ends drv_amp
.subckt bias_core bias_en vbp vdd vss compare sense
.ends bias_core
.subckt bias bias_en vbp vdd vss
.ends bias
.subckt ron_loop bias_en vgh vdd vss
.ends ron_loop
