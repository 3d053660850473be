* bias_odd.spice : one unit in each leg, so VX falls on a top head

.subckt busnip_bias VX VDD VSS
XRU1   VDD  VX   VSS  rppd  w=1u  l=38.2u
XRL1   VX   VSS  VSS  rppd  w=1u  l=38.2u
.ends busnip_bias
