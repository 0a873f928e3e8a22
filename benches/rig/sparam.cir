.param vdd=1.2

vdd vdd 0 {vdd}

* WHOLE MIXER, 100 ohm differential port
iref vdd iref 100u
vrfp srfp 0 dc 0 ac 0.5
vrfn srfn 0 dc 0 ac 0.5 180
rrfp srfp rfp 50
rrfn srfn rfn 50
rlop lop 0 50
rlon lon 0 50
xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

* GATE SIDE ALONE
* the core without its termination, driven by an ideal differential source
iref2 vdd iref2 100u
vgp gp 0 dc 0 ac 0.5
vgn gn 0 dc 0 ac 0.5 180
rlop2 lop2 0 50
rlon2 lon2 0 50
xbias2 iref2 0 vbn2 vbq2 vbt2 vlob2 vref2 pdbi2 vdd 0 khamix_bias
xcore2 gp gn lop2 lon2 ifp2 ifn2 vbn2 vbq2 vbt2 vlob2 vref2 pdbi2 vdd 0 khamix_core
cif2 ifp2 ifn2 1p
rif2 ifp2 ifn2 2k

.control
set num_threads=1
ac lin 400 50e6 20e9

* S11 against 100 ohm differential: 2 Vpin / EMF - 1
let s11 = 2*(v(rfp)-v(rfn)) - 1
let s11db = db(s11)
wrdata s11.txt s11db
meas ac s11_db max s11db from=3.1e9 to=8e9

* per-side admittance of the gate side
let yside = -2*i(vgp)
let gside = 1000*real(yside)
let cside = 1e15*imag(yside)/(2*pi*frequency)
meas ac gin_min_ms min gside from=0.1e9 to=20e9
meas ac cin_8g_ff find cside at=8e9
.endc
