Wake bench on a stand-in that comes back through a lag of 100 ns
.lib cornerMOSlv.lib mos_tt
.param tau=100n gain=10 ipd_leak=0.5u idd_design=1.2m cm_ratio=0.3333 stuck=0
.include ideal_power_down.spice
.include ../../benches/rig/wake.cir
.end
