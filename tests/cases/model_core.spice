* stand-in for the extracted core: the feeds, Cc, the four switches (one source-first), a sink
* and a device of every other block, with Magic's device and net names
.subckt khamix_core RFP RFN LOP LON IFP IFN VBN VBQ VBT VLOB VREF PDBI VDD VSS
XM1 VSS xgm_gnp xgm_xp VSS sg13_lv_nmos w=6.3e-05 l=0.13u ng=21 ad=1.242e-11 pd=7.428e-05 as=1.242e-11 ps=7.428e-05 pre_layout=0
XM2 VDD xgm_gpp xgm_xp VDD sg13_lv_pmos w=0.000105 l=0.13u ng=21 ad=2.07e-11 pd=0.00011828 as=2.07e-11 ps=0.00011828 pre_layout=0
X1 xgm_gnp RFP cap_cmim l=30u w=30u
X2 xgm_gpp xgm_xp VSS rhigh l=3.3u w=0.5u b=0
X3 xgm_xp sp cap_cmim l=48.3u w=48.3u
X4 xgm_xn sn cap_cmim l=48.3u w=48.3u
X5 xquad_gp VLOB VSS rhigh l=7.4u w=0.5u b=0
X6 VLOB xquad_gn VSS rhigh l=7.4u w=0.5u b=0
X7 xquad_gp LOP cap_cmim l=36.5u w=36.5u
XM3 IFP xquad_gp sp VSS sg13_lv_nmos w=9.6e-05 l=0.13u ng=24
+ ad=1.824e-11 pd=0.00010512 as=2.064e-11 ps=0.00012232 pre_layout=0
XM4 IFN xquad_gn sp VSS sg13_lv_nmos w=9.6e-05 l=0.13u ng=24 ad=1.824e-11 pd=0.00010512 as=2.064e-11 ps=0.00012232 pre_layout=0
XM5 IFP xquad_gn sn VSS sg13_lv_nmos w=9.6e-05 l=0.13u ng=24 ad=1.824e-11 pd=0.00010512 as=2.064e-11 ps=0.00012232 pre_layout=0
* written source-first, as Magic writes some fingers
XM6 sn xquad_gp IFN VSS sg13_lv_nmos w=9.6e-05 l=0.13u ng=24 ad=2.064e-11 pd=0.00012232 as=1.824e-11 ps=0.00010512 pre_layout=0
XM7 VSS VBQ sp VSS sg13_lv_nmos w=8e-05 l=0.26u ng=16 ad=1.67e-11 pd=9.668e-05 as=1.52e-11 ps=8.608e-05 pre_layout=0
XM8 IFP vcmp VDD VDD sg13_lv_pmos w=0.0004 l=0.2u ng=80 ad=7.6e-11 pd=0.0004304 as=7.9e-11 ps=0.0004516 pre_layout=0
X8 IFP net_n1_2_44_2 VSS rppd l=8u w=4u b=0
XM9 IFP IFN xnic_sp VSS sg13_lv_nmos w=5e-05 l=0.13u ng=10 ad=1.1e-11 pd=6.44e-05 as=1.1e-11 ps=6.44e-05 pre_layout=0
XM10 vcmp VREF xcmfb_tail VSS sg13_lv_nmos w=5e-07 l=1u ng=2 ad=2.15e-13 pd=2.68e-06 as=2.15e-13 ps=2.68e-06 pre_layout=0
X9 IFN xcmfb_sense VSS rhigh l=34u w=0.5u b=0
Rfloat0 net_0_75_n14_01 0 1e15
Cw1 sp xquad_gp 1.16061e-15
Cw2 IFN xquad_gn 1.58879e-15
.ends khamix_core
