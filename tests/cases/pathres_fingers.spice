* switch fingers of two paths, one drawn as one device and one finger by finger
.subckt busnip_core VX BANK1 BANK2 LO1 LO2 VSS
XM1 VX LO1 BANK1 VSS sg13_lv_nmos w=160u l=0.13u ng=50
X2 BANK2 LO2 VX VSS sg13_lv_nmos w=3.2u l=0.13u
X3 VX LO2 BANK2 VSS sg13_lv_nmos w=3.2u l=0.13u
X4 VX LO2 BANK2 VSS sg13_lv_nmos w=3.2u l=0.13u
X5 BANK2 LO2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u
.ends busnip_core
