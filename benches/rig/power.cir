.param vdd=1.2
.param alo=0.447 flo=5972e6
.option method=gear reltol=1e-4

* the reference is drawn from the same supply, so it counts
vdd vdd 0 {vdd}
iref vdd iref 100u

* RF terminated in its source resistance
rrfp rfp 0 50
rrfn rfn 0 50

vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

* 20 ns settling, then 120 whole LO periods of 5972 MHz
.control
set num_threads=1
save i(vdd) v(vdd)
tran 2p 40.1n 0 2p
meas tran idd avg i(vdd) from=20n to=40.0938n
meas tran supply avg v(vdd) from=20n to=40.0938n
let power = -1000*idd*supply
echo "power_mw = $&power"
.endc
