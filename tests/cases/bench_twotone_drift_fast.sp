Two-tone bench on a cubic multiplier whose gain drift has died out before the first period
.param mix_k=5 mix_a3=20 drift_gain=0.2 drift_tau=10n
.include ideal_twotone_drift.spice
.include ../../benches/rig/twotone.cir
.end
