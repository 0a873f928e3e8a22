Khamix transconductor and termination, AC from the RF pins

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../ip/khamix_term.spice
.include ../../ip/khamix_gm.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsupply vdd vddgm 0
iref vdd vbn 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
* the ideal source into an off diode sends VBN far out in the first iterations
.nodeset v(vbn)=0.6

* RF SOURCE
* 1 V differential EMF from 50 ohm per side
vrfp sourcep 0 dc 0 ac 0.5
vrfn sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep rfp 50
rsourcen sourcen rfn 50

* DEVICE UNDER TEST
* the sense sources split the termination from the gate side
xterm rfp rfn 0 khamix_term
vsensep rfp inp 0
vsensen rfn inn 0
xgm inp inn sp sn vbn vddgm 0 khamix_gm

* QUAD STAND-IN
vquadp sp quadp 0
vquadn sn quadn 0
cquadp quadp 0 250f
cquadn quadn 0 250f
rquadp quadp biasp 50
rquadn quadn biasn 50
vbiasp biasp 0 0.3
vbiasn biasn 0 0.3

.control
set num_threads=1

* OPERATING POINT
op
let vx_v = v(xgm.xp)
let idd_side_ma = i(vsupply)/2*1e3
let vbn_v = v(vbn)
let gmn_ms = @n.xgm.xmnp.nsg13_lv_nmos[gm]*1e3
let gmp_ms = @n.xgm.xmpp.nsg13_lv_pmos[gm]*1e3
let vdsat_n_v = @n.xgm.xmnp.nsg13_lv_nmos[vdss]
let vx_margin_v = vx_v - vdsat_n_v
let cgd_n_ff = (@n.xgm.xmnp.nsg13_lv_nmos[cgd]+@n.xgm.xmnp.nsg13_lv_nmos[cgdol])*1e15
let cgd_p_ff = (@n.xgm.xmpp.nsg13_lv_pmos[cgd]+@n.xgm.xmpp.nsg13_lv_pmos[cgdol])*1e15
print vx_v idd_side_ma vbn_v gmn_ms gmp_ms vdsat_n_v vx_margin_v cgd_n_ff cgd_p_ff

* TRANSCONDUCTANCE
ac lin 1 1G 1G
let gm_ms = abs((i(vquadp)-i(vquadn))/(v(rfp)-v(rfn)))*1e3
print gm_ms
ac lin 1 7.656G 7.656G
let gm_7656_ms = abs((i(vquadp)-i(vquadn))/(v(rfp)-v(rfn)))*1e3
print gm_7656_ms

* INPUT CAPACITANCE
ac lin 1 8G 8G
let cin_8g_ff = imag(i(vsensep)/v(rfp))/(2*pi*8e9)*1e15
print cin_8g_ff

* S11 WITH TERMINATION
* with 1 V of EMF and 100 ohm on both sides, S11 is 2 Vdiff - 1
ac lin 50 3.1G 8G
let s11_db = db(2*(v(rfp)-v(rfn))-1)
let s11_worst_db = vecmax(s11_db)
print s11_worst_db

* GATE-SIDE CONDUCTANCE
ac dec 50 0.1G 20G
let gin = real(i(vsensep)/v(rfp))
let gin_min_ms = vecmin(gin)*1e3
print gin_min_ms

.endc

.end
