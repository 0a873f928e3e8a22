LO leakage bench on resistive coupling, which falls with the LO swing at the pins
.param c_gate=250f c_p=1e-18 c_n=1e-18 r_p=10k r_n=40k
.include ideal_lo_leak.spice
.include ../../benches/rig/lo_leak.cir
.end
