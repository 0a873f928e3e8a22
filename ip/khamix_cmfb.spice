.subckt khamix_cmfb IFP IFN VREF VCMP VBT PDBI VDD VSS

* SENSE DIVIDER
* The pole against the OTA input stays above 300 MHz with rhigh at its ss_cold value.
xrsp IFP SENSE VSS rhigh w=0.5u l=34u b=0               ; 110 kohm, 1% of the IF load
xrsn IFN SENSE VSS rhigh w=0.5u l=34u b=0

* OTA
* The sense input sits on the diode side, so a low IF common mode pulls VCMP low
* and turns the load sources on from a dead supply.
xmt TAIL VBT VSS VSS sg13_lv_nmos w=2u l=1u ng=1        ; 1:1 copy of the bias tail diode, 9.6 uA
xm1 MIRROR SENSE TAIL VSS sg13_lv_nmos w=0.5u l=1u ng=2   ; long for Vgs, so TAIL stays 0.15 V under VCMP at ss_cold; two halves for the common centroid
xm2 VCMP VREF TAIL VSS sg13_lv_nmos w=0.5u l=1u ng=2
xm3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=1.28u l=0.2u ng=1 ; load source density, 1.75 mA in 480 um
xm4 VCMP MIRROR VDD VDD sg13_lv_pmos w=1.28u l=0.2u ng=1

* COMPENSATION
xcc VCMP VDD cap_cmim w=51.6u l=51.6u                   ; 4 pF dominant pole

* POWER-DOWN
xspu VCMP PDBI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; load sources off
.ends khamix_cmfb
