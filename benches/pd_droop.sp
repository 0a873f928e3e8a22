Khamix VREF on its split MIM through a long power-down
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.option method=gear reltol=1e-4
.csparam vdd_value={vdd}
vdd vdd 0 dc {vdd}
isink rd 0 dc 100u
xmr0 rd rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmr1 iref rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
cpin iref 0 0.5p
vpd pd 0 dc {vdd}
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
xdut rfp rfn lop lon ifp ifn iref pd vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

* VREF where the running divider left it, every other node at its power-down rest
.ic v(xdut.vref)={0.72*vdd}

.control
set num_threads=1
op
let vref_rest = v(xdut.vref)/v(vdd)
echo "vref_rest_ratio = $&vref_rest"
save v(xdut.vref) v(vdd)
tran 10n 1m 0 2u
let share = v(xdut.vref)/v(vdd)
meas tran vref_10us find share at=10u
meas tran vref_100us find share at=100u
meas tran vref_1ms find share at=1m
let droop_10us = 1000*(vref_10us - 0.72)*vdd_value
let droop_100us = 1000*(vref_100us - 0.72)*vdd_value
let droop_1ms = 1000*(vref_1ms - 0.72)*vdd_value
echo "vref_droop_10us_mv = $&droop_10us"
echo "vref_droop_100us_mv = $&droop_100us"
echo "vref_droop_1ms_mv = $&droop_1ms"
.endc
.end
