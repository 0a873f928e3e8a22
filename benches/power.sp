Khamix supply power with the LO running
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include rig/power.cir
.end
