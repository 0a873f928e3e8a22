Hop bench on a multiplier whose gain dies after the hop
.include ideal_hop.spice
.include ../../benches/rig/hop.cir
.param gain_from=5 gain_to=0 tau_gain=4n
.end
