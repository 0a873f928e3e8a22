Khamix supply current in power-down with PD from 1.2 V logic
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* run at VDD 1.32 V, where PD sits 0.12 V under VDD
.param pd_high=1.2
.include rig/pd.cir
.end
