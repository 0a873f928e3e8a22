* Behavioural stand-in with the mixer's ports whose IF is a tank on each side: a resistance,
* an inductance and a capacitance from each IF pin to a 0.8 V bias. The capacitance moves by
* tank_dc in the grounded form of the next stage.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
rlop LOP VSS 1meg
rlon LON VSS 1meg
riref IREF VSS 1k
rsupply VDD VSS 1k

vbias bias VSS 0.8
rp IFP bias {tank_r}
rn IFN bias {tank_r}
lp IFP bias {tank_l}
ln IFN bias {tank_l}
cp IFP VSS {tank_c + form*tank_dc}
cn IFN VSS {tank_c + form*tank_dc}
.ends khamix
