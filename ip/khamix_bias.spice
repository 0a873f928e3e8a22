.subckt khamix_bias IREF PD VBN VBQ VBT VLOB VREF PDBI VDD VSS

* REFERENCE
* IREF enters the drain of xmn0, and the error amplifier below drives VBN until that
* drain sits at the X replica. xmn0 then sees the same Vgs and Vds as the transconductor
* NMOS, whose shared drain X moves from 0.34 to 0.71 V over the corners.
xrlink IREF DREF VSS rppd w=2u l=1u b=0                 ; keeps the pin a net of its own, 16 mV drop
xcin IREF VSS cap_cmim w=18u l=18u                      ; 0.5 pF, so the reference's wiring adds to a known pole
xmn0 DREF VBN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1  ; 1/25.2 of the transconductor NMOS, 2.65 mA a side for the noise figure

* X REPLICA
* One finger of each transconductor device, so XR is VDD - Vsg at the transconductor
* density. xmg lifts the PMOS drain by one Vgs to make VG, the cascode gate of the feed.
* The lower Vds of xpr puts XR 40 to 50 mV under X at every corner, which runs the
* transconductor 2% over the 25.2:1 ratio of xmn0.
xpr VG XR VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1        ; 1/21 of the transconductor PMOS
xmg VG VG XR VSS sg13_lv_nmos w=40u l=0.13u ng=10       ; density of xmn1c
xnr XR VBN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1       ; 1/21 of the transconductor NMOS

* ERROR AMPLIFIER
* A resistor feeds the tail so that the amplifier needs no other bias to start.
xstail TAILF PDI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; power-down cut, 0.1 of the feed's drop
xrtail TAILF TAIL VSS rhigh w=0.5u l=3.3u b=0           ; 10 kohm, 10 to 20 uA
xea1 EAD DREF TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2
xea2 VBN XR TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2
xel1 EAD EAD VSS VSS sg13_lv_nmos w=2u l=1u ng=2        ; two fingers, so that the loads interleave ABBA
xel2 VBN EAD VSS VSS sg13_lv_nmos w=2u l=1u ng=2

* Start-up. With VBN low, XR rests near VDD and the pair is off. IREF then lifts DREF,
* and xsu0 follows it into VBN. Running, xsu0 carries under 0.1 nA. In power-down the
* reference lifts DREF towards VDD while VBN is held low, so the drain is cut.
xssu SUD PDI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsu0 SUD DREF VBN VSS sg13_lv_nmos w=1u l=1u ng=1

* PMOS FEED
* xmn1c holds VCN at XR, so xmn1 mirrors xmn0 at the same drain voltage.
xmn1 VCN VBN VSS VSS sg13_lv_nmos w=1.14u l=0.13u ng=1  ; 37 uA feed, scaled with xmn0
xmn1c VBP VG VCN VSS sg13_lv_nmos w=16u l=0.13u ng=4    ; 0.4 of the xmg density

* Start-up. xmsu carries the feed while VG is still low.
xmsu VBP VBN VCN VSS sg13_lv_nmos w=4u l=0.13u ng=1

xmp0 VBP VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=8       ; weak inversion, so xmp1 still works on 0.2 V at ss_cold
xmp1 VLOB VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=5      ; 5:8 to the switch replica, one switch finger's share
xmp2 VBQ VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=16      ; 2:1 to the sink replica
xmp3 VBT VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=2        ; 1:4 to the OTA tail diode

* SWITCH REPLICA
* The resistor stands in for the quad source at the LO crossing.
xms VLOB VLOB SREP VSS sg13_lv_nmos w=4u l=0.13u ng=1   ; one switch finger, 0.3125 mA in 48 um
xrs SREP VSS VSS rppd w=1u l=40u b=0                    ; 10.5 kohm, 0.25 V at 24 uA

* SINK REPLICA
* The cascode copies the switch, so the replica drain sits where the quad source sits.
* Keep a full 5 um finger on xmq: a 2.5 um finger carries 14% less at the same Vgs.
xmqc VBQ VLOB DQ VSS sg13_lv_nmos w=12u l=0.13u ng=3    ; switch density
xmq DQ VBQ VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1       ; one sink finger, 0.625 mA in 40 um

* OTA TAIL
xmt VBT VBT VSS VSS sg13_lv_nmos w=2u l=1u ng=1         ; copied 1:1 by the OTA tail

* CMFB REFERENCE
* 7 and 18 equal segments give 0.72 VDD. The split cap has the same ratio, so VREF
* follows a VDD ramp at once instead of through the divider. Power-down cuts the divider at
* both ends and leaves VREF on the split cap, but over a long power-down at 85 C leakage
* still pulls it towards VDD. The divider is rppd, 27 kohm at VREF, so on wake VREF comes back
* with an 80 ns time constant, inside the bias's own start; rhigh of that value would need
* segments so short that their bends move the ratio.
xsrt RTOP PDI VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    ; about 1% of each leg, in the legs' ratio
xrtop RTOP VREF VSS rppd w=0.5u l=10u b=6               ; 7 segments, 38 kohm
xrbot VREF RBOT VSS rppd w=0.5u l=10u b=17              ; 18 segments, 98 kohm
xsrb RBOT PDBI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcrt VREF VDD cap_cmim w=37.1u l=37.1u                  ; 2.06 pF, 18/7 of the lower plate
xcrb VREF VSS cap_cmim w=23u l=23u                      ; 0.8 pF

* DECOUPLING
xrzn VBN VBNZ VSS rppd w=1u l=34u b=0                  ; 9 kohm, a zero near 9 MHz against the pin's pole
xcbn VBNZ VSS cap_cmim w=36.5u l=36.5u                  ; 2 pF
xcbq VBQ VSS cap_cmim w=36.5u l=36.5u                   ; 2 pF
xclo VLOB VSS cap_cmim w=36.5u l=36.5u                  ; 2 pF
xcbt VBT VSS cap_cmim w=26u l=26u                       ; 1 pF

* POWER-DOWN BUFFER
* No switch takes the pin itself: a Schmitt stage and an inverter on the mixer's own VDD
* make both phases, so a slow edge, an open pin or a 1.2 V level at VDD 1.32 V switches
* every node at once. The long devices keep the input's leakage at that level small.
xpdr1 PD VDD PDR VSS sg13_lv_nmos w=0.15u l=10u ng=1    ; weak pull-down, so an open pin runs
xpdr2 PDR VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xsn1 SNM PD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xsn2 PDBI PD SNM VSS sg13_lv_nmos w=1u l=0.5u ng=1
xsn3 VDD PDBI SNM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1   ; hysteresis
xsp1 SPM PD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
xsp2 PDBI PD SPM VDD sg13_lv_pmos w=2u l=0.5u ng=1
xsp3 VSS PDBI SPM VDD sg13_lv_pmos w=1u l=0.5u ng=1     ; hysteresis
xin1 PDI PDBI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xip1 PDI PDBI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* POWER-DOWN SWITCHES
* Every bias line rests at a rail, and the sinks, the OTA tail and the LO gates are off.
xsbn VBN PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsbq VBQ PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsbt VBT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xslo VLOB PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsbp VBP PDBI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends khamix_bias
