* Behavioural stand-ins for the leaf blocks that close a known common-mode loop: the load turns
* VCMP into IF current at 10 mS a side into 1 kohm and 0.2 pF, with 20 kohm at its VCMP input,
* and the OTA turns the sensed common mode into VCMP current at 1 mS into 100 kohm and 4 pF.
.subckt khamix_term RFP RFN VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
.ends khamix_term

.subckt khamix_bias IREF PD VBN VBQ VBT VLOB VREF PDBI VDD VSS
riref IREF VSS 1k
rvbn VBN VSS 1k
rvbq VBQ VSS 1k
rvbt VBT VSS 1k
rvlob VLOB VSS 1k
rpdbi PDBI VSS 1k
vref VREF VSS 0.8
.ends khamix_bias

.subckt khamix_gm RFP RFN SP SN VBN VDD VSS
rinp RFP VSS 1k
rinn RFN VSS 1k
rsp SP VSS 1k
rsn SN VSS 1k
.ends khamix_gm

.subckt khamix_quad SP SN LOP LON IFP IFN VLOBP VLOBN VBQ VSS
rlop LOP VSS 1meg
rlon LON VSS 1meg
rgp VLOBP VSS 1meg
rgn VLOBN VSS 1meg
.ends khamix_quad

.subckt khamix_nic IFP IFN VBQ VSS
rsink VBQ VSS 1meg
.ends khamix_nic

.subckt khamix_load IFP IFN VCMP VDD VSS
gp VSS IFP value = {1e-2*(1.0 - v(vcmp))}
gn VSS IFN value = {1e-2*(1.0 - v(vcmp))}
rp IFP VSS 1k
rn IFN VSS 1k
cp IFP VSS 0.2p
cn IFN VSS 0.2p
rin VCMP VSS 20k
.ends khamix_load

.subckt khamix_cmfb IFP IFN VREF VCMP VBT PDBI VDD VSS
esense sense VSS value = {(v(ifp) + v(ifn))/2}
gota VSS VCMP value = {1e-3*(v(sense) - v(vref))}
rout VCMP VSS 100k
cout VCMP VSS 4p
.ends khamix_cmfb
