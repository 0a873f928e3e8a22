* Behavioural stand-ins for the port benches: a known pin admittance on the whole mixer, and a
* known negative conductance with a known capacitance on the core's gate side.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 75
rtermn RFN VSS 75
cinp RFP VSS 300f
cinn RFN VSS 300f
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rifp IFP VSS 1k
rifn IFN VSS 1k
.ends khamix

.subckt khamix_bias IREF PD VBN VBQ VBT VLOB VREF PDBI VDD VSS
riref IREF VSS 1k
rvbn VBN VSS 1k
rvbq VBQ VSS 1k
rvbt VBT VSS 1k
rvlob VLOB VSS 1k
rpdbi PDBI VSS 1k
rvref VREF VSS 1k
.ends khamix_bias

.subckt khamix_core RFP RFN LOP LON IFP IFN VBN VBQ VBT VLOB VREF PDBI VDD VSS
rgatep RFP VSS -2k
rgaten RFN VSS -2k
cgatep RFP VSS 250f
cgaten RFN VSS 250f
rlop LOP VSS 1meg
rlon LON VSS 1meg
rifp IFP VSS 1k
rifn IFN VSS 1k
.ends khamix_core
