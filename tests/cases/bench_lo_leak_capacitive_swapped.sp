LO leakage bench on capacitive coupling, larger on the negative side
.param c_gate=250f c_p=0.5f c_n=2f r_p=1e12 r_n=1e12
.include ideal_lo_leak.spice
.include ../../benches/rig/lo_leak.cir
.end
