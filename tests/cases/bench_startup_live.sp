Start-up bench on the two-state stand-in, live throughout
.param tau=50n live_op=1 live_tran=1 idd_design=1.3m cm_ratio=0.6667
.include ideal_supply_states.spice
.include ../../benches/rig/startup.cir
.end
