* bias_open.spice : the upper leg is open between U1 and U2

.subckt busnip_bias VX VDD VSS
XRU1   VDD  U1   VSS  rppd  w=1u  l=38.2u
XRU2   U2   VX   VSS  rppd  w=1u  l=38.2u
XRL1   VX   L1   VSS  rppd  w=1u  l=38.2u
XRL2   L1   VSS  VSS  rppd  w=1u  l=38.2u
.ends busnip_bias
