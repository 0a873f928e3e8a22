* Behavioural stand-in with the mixer's ports whose own LO stays at the first band: it ignores
* the LO pins and multiplies the RF by a fixed sine at lo_from, so the IF leaves 264 MHz at the hop.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rsupply VDD VSS 1k
bmix mix VSS v = 4*v(rfp,rfn)*0.894*sin(2*pi*{lo_from}*time)
bifp drivep VSS v = 0.8 + v(mix)/2
bifn driven VSS v = 0.8 - v(mix)/2
rifp drivep IFP 100
rifn driven IFN 100
.ends khamix
