*******************************************************************************
* core.spice : four paths of LO driver, switch and capacitor bank
*******************************************************************************

.subckt busnip_core VX PH1 PH2 PH3 PH4 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* path 1
XDRV1   PH1 LO1 VDD VSS               busnip_lodrv
XSW1    VX BANK1 LO1 VSS              busnip_switch
XCAP1   BANK1 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS  busnip_capbank

* path 2
XDRV2   PH2 LO2 VDD VSS               busnip_lodrv
XSW2    VX BANK2 LO2 VSS              busnip_switch
XCAP2   BANK2 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS  busnip_capbank

* path 3
XDRV3   PH3 LO3 VDD VSS               busnip_lodrv
XSW3    VX BANK3 LO3 VSS              busnip_switch
XCAP3   BANK3 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS  busnip_capbank

* path 4
XDRV4   PH4 LO4 VDD VSS               busnip_lodrv
XSW4    VX BANK4 LO4 VSS              busnip_switch
XCAP4   BANK4 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS  busnip_capbank

.ends busnip_core
