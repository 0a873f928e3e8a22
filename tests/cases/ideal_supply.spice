* Behavioural stand-in with the mixer's ports for the supply benches. The IF common mode is
* two thirds of the supply through a lag of tau_cm, the supply current 1 mA/V of the supply
* through a lag of tau_idd, and the IF carries a fixed differential offset.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k

ecm cmdrive VSS VDD VSS 1
rcm cmdrive cmlag 1k
ccm cmlag VSS {tau_cm/1k}
eidd idddrive VSS VDD VSS 1
ridd idddrive iddlag 1k
cidd iddlag VSS {tau_idd/1k}
bsupply VDD VSS i = v(iddlag)/1k

bifp drivep VSS v = v(cmlag)*2/3 + {offset}/2
bifn driven VSS v = v(cmlag)*2/3 - {offset}/2
rifp drivep IFP 100
rifn driven IFN 100
.ends khamix
