*******************************************************************************
* capbank.spice : binary-weighted cap_cmim bank with trim switches
*******************************************************************************

.subckt busnip_capbank TOP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* fixed part, 18 units
* Every capacitor is the same 24.6 um square (0.914 pF) so that the bank lays out as one
* matched array. 26 units at code 8 give 60 MHz at tt with the switch's 5.2 ohm.
XCF1    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF2    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF3    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF4    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF5    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF6    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF7    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF8    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF9    TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF10   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF11   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF12   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF13   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF14   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF15   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF16   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF17   TOP  VSS   cap_cmim  w=24.6u l=24.6u
XCF18   TOP  VSS   cap_cmim  w=24.6u l=24.6u

* trim bit 0, 1 unit
XCB0_1  TOP  P0    cap_cmim  w=24.6u l=24.6u

* trim bit 1, 2 units
XCB1_1  TOP  P1    cap_cmim  w=24.6u l=24.6u
XCB1_2  TOP  P1    cap_cmim  w=24.6u l=24.6u

* trim bit 2, 4 units
XCB2_1  TOP  P2    cap_cmim  w=24.6u l=24.6u
XCB2_2  TOP  P2    cap_cmim  w=24.6u l=24.6u
XCB2_3  TOP  P2    cap_cmim  w=24.6u l=24.6u
XCB2_4  TOP  P2    cap_cmim  w=24.6u l=24.6u

* trim bit 3, 8 units
XCB3_1  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_2  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_3  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_4  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_5  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_6  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_7  TOP  P3    cap_cmim  w=24.6u l=24.6u
XCB3_8  TOP  P3    cap_cmim  w=24.6u l=24.6u

* trim switches
* 20 um of width per unit holds Ron C near 40 ps at ss_cold
XS0    P0  TRIM0  VSS  VSS  sg13_lv_nmos  w=20u  l=0.13u ng=8
XS1    P1  TRIM1  VSS  VSS  sg13_lv_nmos  w=40u  l=0.13u ng=16
XS2    P2  TRIM2  VSS  VSS  sg13_lv_nmos  w=80u  l=0.13u ng=32
XS3    P3  TRIM3  VSS  VSS  sg13_lv_nmos  w=160u l=0.13u ng=64

* off-plate hold
* An off plate follows TOP, so it is held near 0.6 VDD where the swing on TOP can neither
* forward-bias the drain junction nor turn the switch on backwards. Each hold resistor is
* about 50 times its bit's reactance at 30 MHz, and VMID stays above 0.4 VDD while the
* on bits load it.
XRH0   VMID  P0   VSS  rppd  w=0.5u l=576u
XRH1   VMID  P1   VSS  rppd  w=0.5u l=288u
XRH2   VMID  P2   VSS  rppd  w=0.5u l=144u
XRH3   VMID  P3   VSS  rppd  w=0.5u l=72u
* VMID divider, ratio 0.6 and 10 kohm Thevenin
XRMU   VDD   VMID VSS  rppd  w=0.5u l=32u
XRMD   VMID  VSS  VSS  rppd  w=0.5u l=48u

.ends busnip_capbank
