* Behavioural stand-in with the mixer's ports for the power-down benches. Powered down it draws
* ipd_leak from VDD and lets IREF float; running, it draws 1 mA/V of the supply and holds IREF
* at 0.4 V through 1 kohm. The IF common mode is a third of the supply running and VSS powered
* down, and the IF is gain times the RF and LO differences, each through a lag of tau from PD.
* PD carries 20 fF, and PDBI is VDD once the lagged run passes a half. With stuck = 1 the transient never leaves power-down, though the operating
* point runs.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
rvref VREF VSS 1meg
cpd PD VSS 20f

* run = 1 with PD low, through the lag
erun rundrive VSS vol = 'v(VDD, VSS) > 0 ? (time > 0 ? 1 - stuck : 1)*(1 - v(PD, VSS)/v(VDD, VSS)) : 0'
rrun rundrive run 1k
crun run VSS {tau/1k}

bpdbi PDBI VSS v = 'v(run) > 0.5 ? v(VDD, VSS) : 0'
bsupply VDD VSS i = 'v(run)*1e-3*v(VDD, VSS) + (1 - v(run))*ipd_leak'
biref IREF VSS i = 'v(run)*(v(IREF, VSS) - 0.4)/1k'
bifp IFP VSS v = 'v(run)*v(VDD, VSS)/3 + v(run)*gain*v(RFP, RFN)*v(LOP, LON)/2'
bifn IFN VSS v = 'v(run)*v(VDD, VSS)/3 - v(run)*gain*v(RFP, RFN)*v(LOP, LON)/2'
.ends khamix
