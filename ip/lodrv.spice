*******************************************************************************
* lodrv.spice : tapered inverter chain driving one switch gate
*******************************************************************************

.subckt busnip_lodrv IN OUT VDD VSS

* stage 1
* The NMOS is strong against the PMOS, so LO falls early. With the weak
* final pull-up this sets the gap, and the wide NMOS carries the least
* mismatch for its drive. The PMOS is drawn at 0.16 um: its current falls
* more with heat and less with supply than that of the 0.13 um devices
* around it, so LO rises later when hot at low supply, where the latch
* pull-ups would otherwise close the gap. Both gates load PH, and each fF
* on the four PH nets costs about 6 uW at fs = 1 GHz, so neither is wider
* than the gap needs.
XN1  N1   IN  VSS  VSS  sg13_lv_nmos  w=33.15u  l=0.13u ng=17   $ 1 um of width moves the gap by about 0.7 ps at tt
XP1  N1   IN  VDD  VDD  sg13_lv_pmos  w=32.04u  l=0.16u ng=12   $ length sets the gap's spread over temperature, width its centre

* stage 2
XN2  N2   N1  VSS  VSS  sg13_lv_nmos  w=22u     l=0.13u ng=11
XP2  N2   N1  VDD  VDD  sg13_lv_pmos  w=37u     l=0.13u ng=15

* final stage
XN3  OUT  N2  VSS  VSS  sg13_lv_nmos  w=73u     l=0.13u ng=38   $ fall 10-90 % near 28 ps at ss_cold into the switch gate
XP3  OUT  N2  VDD  VDD  sg13_lv_pmos  w=68u     l=0.13u ng=27   $ weak against the NMOS, so LO rises after its neighbour falls

.ends busnip_lodrv
