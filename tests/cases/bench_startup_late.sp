Late-reference start-up bench on a stand-in that comes alive with the reference
.lib cornerMOSlv.lib mos_tt
.param tau=100n idd_design=1.2m cm_ratio=0.6667
.include ideal_reference.spice
.include ../../benches/rig/startup_late.cir
.end
