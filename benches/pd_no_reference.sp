Khamix powered down while running, its reference taken away during power-down and back before the release
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param idd_design=7.5m cm_ratio=0.72
.param vdd_start={vdd} t_ramp=1n pd_start=0 pd_high={vdd} t_enter=200n pd_edge=2n t_release=1500n t_stop=2700n
.param ref_off=400n ref_low=0 ref_on=1200n
.include rig/pd_case.cir
.end
