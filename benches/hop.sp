Khamix IF amplitude after a band hop
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include rig/hop.cir
.end
