* Behavioural stand-in with the mixer's ports: VBN follows the reference current through a
* second-order low-pass of known damping, 20 mV per 10 uA in steady state.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
rifp IFP VSS 1k
rifn IFN VSS 1k
vsense IREF VSS 0
hdrive drive VSS vsense 2000
rseries drive middle {damping_r}
lseries middle vbn 100n
cshunt vbn VSS 100p
.ends khamix
