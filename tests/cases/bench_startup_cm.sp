Start-up bench with the IF common mode the slower
.param tau_cm=100n tau_idd=20n offset=0
.include ideal_supply.spice
.include ../../benches/rig/startup.cir
.end
