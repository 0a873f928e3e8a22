.subckt khamix_bias IREF VBN VBQ VBT VLOB VREF VDD VSS

* REFERENCE DIODE
xrlink IREF VBN VSS rppd w=2u l=1u b=0                  ; keeps the pin a net of its own, 16 mV drop
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2     ; 1/32.5 of the w=195u transconductor

* PMOS FEED
* xmn1 sits at 0.3 V under xmn1c, so its current does not move with VDD. At 0.3 V an
* L=0.13 device carries only 0.81 of the diode's density (0.80 to 0.84 over
* corners), about 38 uA here, and the PMOS ratios below are set from that.
xmn1 VCN VBN VSS VSS sg13_lv_nmos w=2.85u l=0.13u ng=1  ; about the finger of xmn0
xmn1c VBP VLOB VCN VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; quarter switch density, 60 mV over SREP

* Start-up. xmn1c takes its gate from VLOB, so all-off would be a second state of
* the feed. xmsu is a second cascode from VBN that carries xmn1 while VLOB is low
* and is deep in subthreshold once xmn1c lifts VCN to 0.3 V.
xmsu VBP VBN VCN VSS sg13_lv_nmos w=4u l=0.13u ng=1

xmp0 VBP VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=8       ; weak inversion, so xmp1 still works on 0.2 V at ss_cold
xmp1 VLOB VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=5      ; 5:8 to the switch replica, one switch finger's share
xmp2 VBQ VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=16      ; 2:1 to the sink replica
xmp3 VBT VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=2        ; 1:4 to the OTA tail diode

* SWITCH REPLICA
* The resistor stands in for the quad source at the LO crossing.
xms VLOB VLOB SREP VSS sg13_lv_nmos w=4u l=0.13u ng=1   ; one switch finger, 0.625 mA in 96 um
xrs SREP VSS VSS rppd w=1u l=40u b=0                    ; 10.5 kohm, 0.25 V at 24 uA

* SINK REPLICA
* The cascode copies the switch, so the replica drain sits where the quad source sits.
* Keep a full 5 um finger on xmq: a 2.5 um finger carries 14% less at the same Vgs.
xmqc VBQ VLOB DQ VSS sg13_lv_nmos w=12u l=0.13u ng=3    ; switch density
xmq DQ VBQ VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1       ; one sink finger, 1.25 mA in 80 um

* OTA TAIL
xmt VBT VBT VSS VSS sg13_lv_nmos w=2u l=1u ng=1         ; copied 1:1 by the OTA tail

* CMFB REFERENCE
* 7 and 18 equal segments give 0.72 VDD. The split cap has the same ratio, so VREF
* follows a VDD ramp at once instead of through the 190 kohm source.
xrtop VDD VREF VSS rhigh w=0.5u l=10u b=6               ; 7 segments
xrbot VREF VSS VSS rhigh w=0.5u l=10u b=17              ; 18 segments
xcrt VREF VDD cap_cmim w=37.1u l=37.1u                  ; 2.06 pF, 18/7 of the lower plate
xcrb VREF VSS cap_cmim w=23u l=23u                      ; 0.8 pF

* DECOUPLING
xcbn VBN VSS cap_cmim w=36.5u l=36.5u                   ; 2 pF
xcbq VBQ VSS cap_cmim w=36.5u l=36.5u                   ; 2 pF
xclo VLOB VSS cap_cmim w=36.5u l=36.5u                  ; 2 pF
xcbt VBT VSS cap_cmim w=26u l=26u                       ; 1 pF
.ends khamix_bias
