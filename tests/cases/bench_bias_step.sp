Bias step bench on a second-order loop of known damping
.param damping_r=18.97
.include ideal_bias_loop.spice
.include ../../benches/rig/bias_step.cir
.end
