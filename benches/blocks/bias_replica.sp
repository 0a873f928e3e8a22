Khamix bias block mirrored into one transconductor side

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../ip/khamix_bias.spice

* SUPPLY AND REFERENCE, powered up
vdd vdd 0 dc {vdd}
iref vdd iref dc 100u
xbias iref 0 vbn vbq vbt vlob vref pdbi vdd 0 khamix_bias

* ONE TRANSCONDUCTOR SIDE
* The PMOS gate is fed from X through rhigh, so at DC it is diode-connected.
rgate vbn gate 10k
vsense x drain 0
xmn drain gate 0 0 sg13_lv_nmos w=63u l=0.13u ng=21
xmp x x vdd vdd sg13_lv_pmos w=105u l=0.13u ng=21

.control
set num_threads=1
op
let i_gm_ma = 1e3*i(vsense)
let vbn_v = v(vbn)
let vx_v = v(x)
let xr_error_mv = 1e3*(v(xbias.xr) - v(x))
print i_gm_ma vbn_v vx_v xr_error_mv
.endc

.end
