Loop bench on a known common-mode loop
.include ideal_loop.spice
.include ../../benches/rig/cmfb.cir
.end
