* Behavioural stand-in with the mixer's ports: a multiplier with a cubic term, matched RF pins,
* unterminated LO pins and 100 ohm per side of IF source resistance.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rsupply VDD VSS 1k
bmix mix VSS v = {mix_k}*(v(rfp,rfn) - {mix_a3}*v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn))*v(lop,lon)
bifp drivep VSS v = 0.8 + v(mix)/2
bifn driven VSS v = 0.8 - v(mix)/2
rifp drivep IFP 100
rifn driven IFN 100
.ends khamix
