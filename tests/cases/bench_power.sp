Power bench on a known supply load
.param tau_cm=20n tau_idd=20n offset=11m
.include ideal_supply.spice
.include ../../benches/rig/power.cir
.end
