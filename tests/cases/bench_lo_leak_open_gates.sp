LO leakage bench with no gate load on the LO pins
.param c_gate=1e-18 c_p=2f c_n=0.5f r_p=1e12 r_n=1e12
.include ideal_lo_leak.spice
.include ../../benches/rig/lo_leak.cir
.end
