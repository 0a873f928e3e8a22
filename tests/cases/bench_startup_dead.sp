Start-up bench on a mixer that stays dead while its operating point is live
.param tau=20n live_op=1 live_tran=0 idd_design=1.3m cm_ratio=0.6667
.include ideal_supply_states.spice
.include ../../benches/rig/startup.cir
.end
