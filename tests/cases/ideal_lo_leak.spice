* Behavioural stand-in with the mixer's ports for the LO leakage bench: a capacitive gate load
* on each LO pin, and a resistor and capacitor from each LO pin into its own RF pin.
.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
rtermp RFP VSS 50
rtermn RFN VSS 50
cgatep LOP VSS {c_gate}
cgaten LON VSS {c_gate}
rcouplep LOP RFP {r_p}
ccouplep LOP RFP {c_p}
rcouplen LON RFN {r_n}
ccouplen LON RFN {c_n}
riref IREF VSS 1k
rsupply VDD VSS 1k
rifp IFP VSS 1k
rifn IFN VSS 1k
.ends khamix
