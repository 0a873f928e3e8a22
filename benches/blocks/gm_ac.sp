Khamix transconductor from the RF pins into the quad
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../ip/khamix_term.spice
.include ../../ip/khamix_gm.spice
.include ../../ip/khamix_quad.spice
.include ../../ip/khamix_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgmsupply vdd vddgm 0
iref vdd iref 100u
xbias iref 0 vbn vbq vbt vlob vref pdbi vdd 0 khamix_bias
rvbt vbt 0 1meg

* RF SOURCE
* 1 V differential EMF from 50 ohm per side
vrfp sourcep 0 dc 0 ac 0.5
vrfn sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep rfp 50
rsourcen sourcen rfn 50

* DEVICE UNDER TEST
* The sense sources split the termination from the gate side, and the quad current
* from the shared-drain side.
xterm rfp rfn 0 khamix_term
vsensep rfp inp 0
vsensen rfn inn 0
xgm inp inn sp sn vbn vddgm 0 khamix_gm
vquadp sp qsp 0
vquadn sn qsn 0

* QUAD AT BALANCED BIAS
* IF held at the common-mode reference, which is an AC ground at RF
xquad qsp qsn lop lon ifp ifn vlob vlob vbq 0 khamix_quad
rlop lop 0 50
rlon lon 0 50
eifp ifp 0 vref 0 1
eifn ifn 0 vref 0 1

.control
set num_threads=1

* OPERATING POINT
op
let igm_ma = 1e3*i(vgmsupply)/2
let vx_v = v(xgm.xp)
let vdsat_n_v = @n.xgm.xmnp.nsg13_lv_nmos[vdss]
let vx_margin_v = vx_v - vdsat_n_v
let gmn_ms = 1e3*@n.xgm.xmnp.nsg13_lv_nmos[gm]
let gmp_ms = 1e3*@n.xgm.xmpp.nsg13_lv_pmos[gm]
print igm_ma vx_v vdsat_n_v vx_margin_v gmn_ms gmp_ms

* TRANSCONDUCTANCE INTO THE QUAD
ac lin 1 7.656G 7.656G
let gm_eff_7656_ms = 1e3*abs((i(vquadp)-i(vquadn))/(v(rfp)-v(rfn)))
print gm_eff_7656_ms

* INPUT CAPACITANCE OF THE GATE SIDE
ac lin 1 8G 8G
let cin_8g_ff = 1e15*imag(i(vsensep)/v(rfp))/(2*pi*8e9)
print cin_8g_ff
.endc

.end
