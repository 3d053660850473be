* three fingers of one switch, one of them turned, and a driver finger beside them
.subckt busnip_core VX BANK1 LO1 VSS
X0 VX LO1 BANK1 VSS sg13_lv_nmos ad=0.6p pd=3.7u as=0.5p ps=3.5u w=3.2u l=0.13u pre_layout=0
X1 BANK1 LO1 VX VSS sg13_lv_nmos ad=0.5p pd=3.5u as=0.6p ps=3.7u w=3.2u l=0.13u pre_layout=0
X2 VX LO1 BANK1 VSS sg13_lv_nmos ad=0.6p pd=3.7u as=0.5p ps=3.5u w=3.2u l=0.13u pre_layout=0
X3 LO1 N2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 VX VSS 1.5e-15
.ends busnip_core
