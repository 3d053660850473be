* bias_pair.spice : the VX divider as one resistor for each leg

.subckt busnip_bias VX VDD VSS
* ratio 0.125 keeps VX_DC within 0.135 to 0.166 V over the supply range
* 160 kohm in all draws under 10 uA, and the 17 kohm Thevenin is 350 times the source
XRTOP  VDD  VX   VSS  rppd  w=1u  l=538u
XRBOT  VX   VSS  VSS  rppd  w=1u  l=77u
.ends busnip_bias
