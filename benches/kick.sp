Khamix IF kick with the next stage at 70% of its capacitance
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include rig/kick.cir
.end
