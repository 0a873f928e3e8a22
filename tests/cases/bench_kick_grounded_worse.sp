Kick bench with a slower grounded form
.param tank_r=1g tank_l=1 tank_c=4.6p tank_dc=4p
.include ideal_if_tank.spice
.include ../../benches/rig/kick.cir
.end
