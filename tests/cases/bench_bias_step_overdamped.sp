Bias step bench on an overdamped second-order loop
.param damping_r=100
.include ideal_bias_loop.spice
.include ../../benches/rig/bias_step.cir
.end
