Khamix termination resistance per side

.lib cornerRES.lib res_typ
.include ../../ip/khamix_term.spice

* PINS DRIVEN DIFFERENTIALLY
vp rfp 0 dc 0.05 ac 1
vn rfn 0 dc 0.05 ac 1 180

xdut rfp rfn 0 khamix_term

.control
set num_threads=1

* RESISTANCE PER SIDE AT DC
op
let r_side_ohm = v(rfp)/(-i(vp))
print r_side_ohm
let r_side_ohm = v(rfn)/(-i(vn))
print r_side_ohm

* RESISTANCE PER SIDE AT 8 GHZ, the real part of each pin's impedance
ac lin 1 8e9 8e9
let r_side_ohm = real(v(rfp)/(-i(vp)))
print r_side_ohm
let r_side_ohm = real(v(rfn)/(-i(vn)))
print r_side_ohm
.endc
.end
