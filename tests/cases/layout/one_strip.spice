* one rppd strip of 10 by 2 um, bar 0, in the form of Magic's extraction:
* heads, contacts and Metal1 on the terminals, the body on a floating node
.subckt one_strip a b vss
X0 a b vss rppd l=10u w=2u
C0 a vss 1.64e-15
C1 b vss 1.64e-15
C2 a net_5_0_n1_0 5.4e-16
C3 b net_5_0_n1_0 5.4e-16
C4 net_5_0_n1_0 vss 1.93e-15
.ends one_strip
