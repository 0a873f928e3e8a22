Start-up bench with the IF common mode the slower
.param tau_cm=100n tau_idd=20n offset=0
.param idd_design=1.3m cm_ratio=0.6667
.include ideal_supply.spice
.include ../../benches/rig/startup.cir
.end
