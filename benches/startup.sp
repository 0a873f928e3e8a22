Khamix start-up from a dead supply
.include ../ip/khamix.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param alo=0.447 flo=5972e6 tlo=1100n
.option method=gear reltol=1e-4

* 100 ns supply ramp with the reference present throughout
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref 100u

rrfp rfp 0 50
rrfn rfn 0 50

* LO balanced until tlo, then running for the last 50 ns
vlop slop 0 sin(0 {alo} {flo} {tlo} 0 0)
vlon slon 0 sin(0 {alo} {flo} {tlo} 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
save v(vdd) v(ifp) v(ifn) i(vdd)
tran 0.1n 1150n
let cm = (v(ifp)+v(ifn))/2
meas tran supply max v(vdd)
meas tran t90 when v(vdd)=supply*0.9 rise=1
meas tran cm_final avg cm from=1000n to=1100n
meas tran idd_final avg i(vdd) from=1000n to=1100n
meas tran cm_lo_v avg cm from=1110n to=1150n

* last time before the LO starts at which either is outside 1% of its final value
let early = time lt 1100n
let cm_out = abs(cm - cm_final) gt 0.01*abs(cm_final)
let idd_out = abs(i(vdd) - idd_final) gt 0.01*abs(idd_final)
let last_cm = vecmax(cm_out*early*time)
let last_idd = vecmax(idd_out*early*time)
let settle = 1e9*((last_cm + last_idd + abs(last_cm - last_idd))/2 - t90)
echo "settle_ns = $&settle"
.endc
.end
