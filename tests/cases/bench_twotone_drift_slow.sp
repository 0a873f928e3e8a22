Two-tone bench on a cubic multiplier whose gain drifts too slowly for the settling time
.param mix_k=5 mix_a3=20 drift_gain=0.2 drift_tau=60n
.include ideal_twotone_drift.spice
.include ../../benches/rig/twotone.cir
.end
