Hop bench on a multiplier with no gain
.include ideal_hop.spice
.include ../../benches/rig/hop.cir
.param gain_from=0 gain_to=0 tau_gain=4n
.end
