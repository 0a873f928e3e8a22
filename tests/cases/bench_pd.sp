Power-down current bench on a stand-in that leaks a known current
.lib cornerMOSlv.lib mos_tt
.param tau=10n gain=10 ipd_leak=0.5u stuck=0 pd_high=1.2
.include ideal_power_down.spice
.include ../../benches/rig/pd.cir
.end
