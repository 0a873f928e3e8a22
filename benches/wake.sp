Khamix wake from power-down
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* live operating point: about 7.4 mA from VDD at tt without the reference, the IF common mode at VREF
.param idd_design=7.5m cm_ratio=0.72
.include rig/wake.cir
.end
