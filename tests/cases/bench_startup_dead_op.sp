Start-up bench on a mixer whose operating point lands in the dead state
.param tau=20n live_op=0 live_tran=1 idd_design=1.3m cm_ratio=0.6667
.include ideal_supply_states.spice
.include ../../benches/rig/startup.cir
.end
