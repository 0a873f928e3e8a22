Hop bench on a multiplier whose LO does not hop
.include ideal_hop_stuck.spice
.include ../../benches/rig/hop.cir
.end
