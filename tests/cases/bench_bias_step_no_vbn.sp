Bias step bench on a stand-in without a VBN net
.include ideal_mixer.spice
.include ../../benches/rig/bias_step.cir
.end
