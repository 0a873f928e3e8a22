* Behavioural stand-in with the mixer's ports: a multiplier whose gain moves from gain_from to
* gain_to through a lag of tau_gain that starts at the hop, with 100 ohm per side of IF source
* resistance.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rsupply VDD VSS 1k
bgain gain VSS v = {gain_to} + ({gain_from} - {gain_to})*exp(-max(time - {thop}, 0)/{tau_gain})
bmix mix VSS v = v(gain)*v(rfp,rfn)*v(lop,lon)
bifp drivep VSS v = 0.8 + v(mix)/2
bifn driven VSS v = 0.8 - v(mix)/2
rifp drivep IFP 100
rifn driven IFN 100
.ends khamix
