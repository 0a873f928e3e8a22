Two-tone bench on a multiplier with a known cubic term
.param mix_k=5 mix_a3=20
.include ideal_mixer.spice
.include ../../benches/rig/twotone.cir
.end
