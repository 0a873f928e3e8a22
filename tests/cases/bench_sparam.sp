Port bench on known admittances
.include ideal_ports.spice
.include ../../benches/rig/sparam.cir
.end
