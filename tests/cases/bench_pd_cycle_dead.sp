Power-down cycle on a stand-in that never comes back
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 tau=100n gain=10 ipd_leak=0.5u stuck=1 idd_design=1.2m cm_ratio=0.3333
.param vdd_start=1.2 t_ramp=1n pd_start=0 pd_high=1.2 t_enter=200n pd_edge=2n t_release=1500n t_stop=2700n
.param ref_off=5u ref_low=100u ref_on=6u
.include ideal_power_down.spice
.include ../../benches/rig/pd_case.cir
.end
