*******************************************************************************
* switch.spice : NMOS series switch of one path
*******************************************************************************

.subckt busnip_switch A B G VSS
* 160 um in 3.2 um fingers for Ron 7.4 ohm at ss_cold and VX_DC, gate near 0.2 pF
XM1  A G B VSS  sg13_lv_nmos  w=160u l=0.13u ng=50
.ends busnip_switch
