Khamix start-up with the reference arriving 1 us after the supply
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* live operating point: about 9 mA from VDD at tt, the IF common mode at VREF
.param idd_design=9m cm_ratio=0.72
.include rig/startup_late.cir
.end
