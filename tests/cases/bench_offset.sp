Offset bench on a known IF offset
.param tau_cm=20n tau_idd=20n offset=11m
.include ideal_supply.spice
.include ../../benches/rig/offset.cir
.end
