Kick bench on a growing ring
.param tank_r=-800 tank_l=20n tank_c=0.6p tank_dc=0
.include ideal_if_tank.spice
.include ../../benches/rig/kick.cir
.end
