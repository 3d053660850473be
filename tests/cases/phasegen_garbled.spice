* phase generator with a line that the layout script cannot read
.subckt busnip_phasegen CLK2P CLK2N PH1 PH2 PH3 PH4 VDD VSS
XNH3   HOLD1B CLK2P  H3   VSS  sg13_lv_nmos  w=10u     l=0.13u ng=7
RX     HOLD1B VSS    1k
.ends busnip_phasegen
