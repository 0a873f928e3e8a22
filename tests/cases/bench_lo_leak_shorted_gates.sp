LO leakage bench with the LO pins held down by 5 pF
.param c_gate=5p c_p=2f c_n=0.5f r_p=1e12 r_n=1e12
.include ideal_lo_leak.spice
.include ../../benches/rig/lo_leak.cir
.end
