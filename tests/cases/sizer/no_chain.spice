* no_chain.spice  extraction of some other cell
.subckt att_switch in gsg out vss
C0 in vss 1.0f
.ends att_switch
