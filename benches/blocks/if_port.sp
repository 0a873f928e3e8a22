Khamix IF port impedance with the negative capacitance

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param alo=0.447 flo=5972e6
.option method=gear reltol=1e-4

.include ../../ip/khamix.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* RF TERMINATED, LO THROUGH ITS SOURCE RESISTANCE
* The LO sources are at rest for the operating point and AC, and run only in the transient.
rrfp rfp 0 50
rrfn rfn 0 50
vlop slop 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix

* NEXT STAGE
cif ifp ifn 1p
rif ifp ifn 2k

* DIFFERENTIAL TEST CURRENT
itest ifn ifp dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* Only node voltages are read, because the devices of an extracted core are renumbered.
op
let vcm_if_v = (v(ifp) + v(ifn))/2
let load_vsd_v = v(vdd) - vcm_if_v
print vcm_if_v load_vsd_v
set supply = "$&v(vdd)"
set vcm = "$&vcm_if_v"

* IMPEDANCE PER SIDE
ac dec 100 1e6 10e9
let zside = (v(ifp) - v(ifn))/2
let zmag = abs(zside)
let zdb = db(zside)
let yside = 1/zside
let cside = imag(yside)/(2*pi*frequency)
let rside = 1/real(yside)
meas ac z_low_db find zdb at=1e6
let z_pole_db = z_low_db - 3
meas ac if_pole find frequency when zdb=z_pole_db fall=1
meas ac zif_100_ohm find zmag at=100e6
meas ac zif_264_ohm find zmag at=264e6
meas ac c_net find cside at=100e6
meas ac reff_ohm find rside at=100e6
let if_pole_mhz = if_pole/1e6
let c_net_pf = c_net*1e12
let zif_flatness_db = 20*log10(zif_264_ohm/zif_100_ohm)
foreach figure if_pole_mhz c_net_pf zif_flatness_db
  print $figure
end

* LOAD HEADROOM WITH THE LO RUNNING
* The CM ripple at twice the LO comes on top of the DC common mode. The CMFB puts the
* mean back at VREF, so the DC level is taken from the operating point. The ripple is
* read over the last LO period only, because the mean is still recovering from the
* LO turning on.
save v(ifp) v(ifn)
tran 2p 10n 0 2p
let cm = (v(ifp) + v(ifn))/2
meas tran cm_high max cm from=9.8326n to=10n
meas tran cm_low min cm from=9.8326n to=10n
let cm_ripple_mv = 1e3*(cm_high - cm_low)/2
let load_vsd_low_v = $supply - $vcm - cm_ripple_mv/1e3
print cm_ripple_mv load_vsd_low_v
.endc

.end
