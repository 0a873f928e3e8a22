.subckt khamix_term RFP RFN VSS

* TERMINATION
* 46 ohm at typ and about 50 ohm at wcs, each rppd end adds 3.5 ohm
xrp RFP VSS VSS rppd w=10u l=1.5u b=0
xrn RFN VSS VSS rppd w=10u l=1.5u b=0
.ends khamix_term
