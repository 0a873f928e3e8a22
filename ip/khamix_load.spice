.subckt khamix_load IFP IFN VCMP VDD VSS

* CURRENT SOURCES
* The quad and the nic draw 0.875 mA a side. A third source feeds MID, the differential
* virtual ground, and carries a third of it through the resistor halves: its noise is common
* mode and leaves the IF, so only the side sources' noise reaches it. MID sits about 0.15 V
* over the IF common mode, which leaves the MID source 0.15 V at ss_cold and ss_hot.
xmp1 IFP VCMP VDD VDD sg13_lv_pmos w=160u l=0.2u ng=32   ; 0.58 mA, the load density of the CMFB mirror
xmp2 IFN VCMP VDD VDD sg13_lv_pmos w=160u l=0.2u ng=32
xmpm MID VCMP VDD VDD sg13_lv_pmos w=160u l=0.2u ng=32   ; 0.29 mA into each resistor half

* DIFFERENTIAL LOAD
* split in two halves for a symmetric layout
xrp IFP MID VSS rppd w=4u l=8u b=0                      ; about 535 ohm, Reff near 215 ohm so the IF pole clears 470 MHz at ss_hot
xrn MID IFN VSS rppd w=4u l=8u b=0
.ends khamix_load
