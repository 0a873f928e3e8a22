Khamix supply current in power-down
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param pd_high={vdd}
.include rig/pd.cir
.end
