Power-down current bench on a stand-in whose reference pin is pushed over VDD
.lib cornerMOSlv.lib mos_tt
.param tau=10n gain=10 ipd_leak=0.5u stuck=0 pd_high=1.2
.include ideal_power_down.spice
.include ../../benches/rig/pd.cir
vover ipush 0 1.5
rover ipush iref 10
.end
