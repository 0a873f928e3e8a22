* Behavioural stand-in with the mixer's ports for the late-reference bench. It comes alive as
* the reference current flows: the IF common mode is two thirds of the supply and the supply
* current 1 mA/V of it, each scaled by the reference current over 100 uA through a lag of tau.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF sense 1k
vsense sense VSS 0

blive livedrive VSS v = i(vsense)/100u
rlive livedrive livelag 1k
clive livelag VSS {tau/1k}
bsupply VDD VSS i = v(VDD, VSS)*v(livelag)/1k
bifp IFP VSS v = v(VDD, VSS)*v(livelag)*2/3
bifn IFN VSS v = v(VDD, VSS)*v(livelag)*2/3
.ends khamix
