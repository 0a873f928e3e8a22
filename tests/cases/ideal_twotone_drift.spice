* Behavioural stand-in with the mixer's ports: the cubic multiplier of ideal_mixer.spice,
* whose conversion gain settles exponentially from 1 + drift_gain at t = 0 with drift_tau.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rsupply VDD VSS 1k
bmix mix VSS v = {mix_k}*(1 + {drift_gain}*exp(-time/{drift_tau}))*(v(rfp,rfn) - {mix_a3}*v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn))*v(lop,lon)
bifp drivep VSS v = 0.8 + v(mix)/2
bifn driven VSS v = 0.8 - v(mix)/2
rifp drivep IFP 100
rifn driven IFN 100
.ends khamix
