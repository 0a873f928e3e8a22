Khamix powered down and woken by PD edges of 2 us each
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param idd_design=7.5m cm_ratio=0.72
.param vdd_start={vdd} t_ramp=1n pd_start=0 pd_high={vdd} t_enter=200n pd_edge=2u t_release=3000n t_stop=6200n
.param ref_off=10u ref_low=100u ref_on=11u
.include rig/pd_case.cir
.end
