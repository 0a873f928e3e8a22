* Behavioural stand-in with the mixer's ports for the start-up benches, with two states. Live,
* the IF common mode is two thirds of the supply and the supply current 1 mA/V of it, each
* through a lag of tau. Dead, the common mode rests at 0.85 of that and only the reference
* flows. live_op sets the state of the operating point and live_tran that of the transient.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k

vlive live VSS dc {live_op} pwl(0 {live_tran} 1 {live_tran})
ecm cmdrive VSS vol = 'v(VDD, VSS)*(0.85 + 0.15*v(live))'
rcm cmdrive cmlag 1k
ccm cmlag VSS {tau/1k}
eidd idddrive VSS vol = 'v(VDD, VSS)*v(live)'
ridd idddrive iddlag 1k
cidd iddlag VSS {tau/1k}
bsupply VDD VSS i = v(iddlag)/1k

bifp IFP VSS v = v(cmlag)*2/3
bifn IFN VSS v = v(cmlag)*2/3
.ends khamix
