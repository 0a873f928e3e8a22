.subckt khamix_gm RFP RFN SP SN VBN VDD VSS

* P SIDE
xmnp XP GNP VSS VSS sg13_lv_nmos w=63u l=0.13u ng=21  ; 25.2 times the 2.5 um reference, 2.65 mA at 42 uA/um for fT
xmpp XP GPP VDD VDD sg13_lv_pmos w=105u l=0.13u ng=21 ; wide enough that X stays 0.1 V over the NMOS Vdsat at ss_cold
xcgnp GNP RFP cap_cmim w=30u l=30u                    ; 1.35 pF, 0.92 of the pin reaches the gate
xcgpp GPP RFP cap_cmim w=30u l=30u                    ; 1.35 pF, 0.89 of the pin reaches the gate
xrgnp GNP VBN VSS rhigh w=0.5u l=3.3u b=0             ; 10 kohm, settles inside the start-up budget
xrgpp GPP XP VSS rhigh w=0.5u l=3.3u b=0              ; 10 kohm, loads X far less than ro
xccp XP SP cap_cmim w=48.3u l=48.3u                   ; Cc 3.5 pF, bottom plate on the quad side

* N SIDE
xmnn XN GNN VSS VSS sg13_lv_nmos w=63u l=0.13u ng=21
xmpn XN GPN VDD VDD sg13_lv_pmos w=105u l=0.13u ng=21
xcgnn GNN RFN cap_cmim w=30u l=30u
xcgpn GPN RFN cap_cmim w=30u l=30u
xrgnn GNN VBN VSS rhigh w=0.5u l=3.3u b=0
xrgpn GPN XN VSS rhigh w=0.5u l=3.3u b=0
xccn XN SN cap_cmim w=48.3u l=48.3u

* NO NEUTRALIZATION
* Cc into the quad holds the Miller gain at X near 1, so the gate sees about Cgs + 2Cgd
* either way. Cross-coupled MIMs cut the input capacitance by 2% and cost 1 dB of
* conversion gain through the current they draw from X, so none are fitted.
.ends khamix_gm
