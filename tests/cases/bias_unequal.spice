* bias_unequal.spice : a lower unit longer than the others

.subckt busnip_bias VX VDD VSS
XRU1   VDD  U1   VSS  rppd  w=1u  l=38.2u
XRU2   U1   VX   VSS  rppd  w=1u  l=38.2u
XRL1   VX   L1   VSS  rppd  w=1u  l=38.2u
XRL2   L1   VSS  VSS  rppd  w=1u  l=40u
.ends busnip_bias
