Kick bench on a dead IF port
.param tank_r=1m tank_l=1 tank_c=0.6p tank_dc=0
.include ideal_if_tank.spice
.include ../../benches/rig/kick.cir
.end
