Khamix held in power-down through the supply ramp, then released
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param idd_design=7.5m cm_ratio=0.72
.param vdd_start=0 t_ramp=100n pd_start={vdd} pd_high={vdd} t_enter=1n pd_edge=2n t_release=1500n t_stop=2700n
.param ref_off=5u ref_low=100u ref_on=6u
.include rig/pd_case.cir
.end
