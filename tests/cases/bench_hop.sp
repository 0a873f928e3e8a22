Hop bench on a multiplier whose gain falls in band group 1 and rises in band group 3
.include ideal_hop.spice
.include ../../benches/rig/hop.cir
.param gain_from={rf_to < 5e9 ? 5 : 4} gain_to={rf_to < 5e9 ? 4 : 5} tau_gain=4n
.end
