.subckt khamix_load IFP IFN VCMP VDD VSS

* CURRENT SOURCES
* about 0.64 V of Vsg at 1.25 mA at tt; the OTA mirror runs at the same density
xmp1 IFP VCMP VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
xmp2 IFN VCMP VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16

* DIFFERENTIAL LOAD
* split in two halves for a symmetric layout; the mid node floats
xrp IFP MID VSS rppd w=4u l=2.4u b=0
xrn MID IFN VSS rppd w=4u l=2.4u b=0
.ends khamix_load
