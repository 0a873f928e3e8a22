Start-up bench with the supply current the slower
.param tau_cm=20n tau_idd=60n offset=0
.param idd_design=1.3m cm_ratio=0.6667
.include ideal_supply.spice
.include ../../benches/rig/startup.cir
.end
