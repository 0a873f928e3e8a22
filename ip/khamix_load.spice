.subckt khamix_load IFP IFN VCMP VDD VSS

* CURRENT SOURCES
* 1.5 mA each for the quad and the nic. Their drains add about 0.23 pF to each side.
xmp1 IFP VCMP VDD VDD sg13_lv_pmos w=400u l=0.2u ng=80   ; Vdsat 0.144 V at ss_cold, area for the offset at the raised load
xmp2 IFN VCMP VDD VDD sg13_lv_pmos w=400u l=0.2u ng=80

* DIFFERENTIAL LOAD
* split in two halves for a symmetric layout; the mid node floats
xrp IFP MID VSS rppd w=4u l=8u b=0                      ; about 535 ohm, Reff near 215 ohm so the IF pole clears 470 MHz at ss_hot
xrn MID IFN VSS rppd w=4u l=8u b=0
.ends khamix_load
