Conversion bench on a multiplier of known gain
.param mix_k=5 mix_a3=0
.include ideal_mixer.spice
.include ../../benches/rig/conversion.cir
.end
