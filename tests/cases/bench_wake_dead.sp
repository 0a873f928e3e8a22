Wake bench on a stand-in that never leaves power-down
.lib cornerMOSlv.lib mos_tt
.param tau=100n gain=10 ipd_leak=0.5u stuck=1 idd_design=1.2m cm_ratio=0.3333
.include ideal_power_down.spice
.include ../../benches/rig/wake.cir
.end
