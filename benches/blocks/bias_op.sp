Khamix bias block with the transconductor and quad as its loads

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../ip/khamix_term.spice
.include ../../ip/khamix_gm.spice
.include ../../ip/khamix_quad.spice
.include ../../ip/khamix_bias.spice

* SUPPLY AND REFERENCE
* the ramp matches the start-up bench
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vgmsupply vdd vddgm 0
iref vdd iref dc 100u
xbias iref 0 vbn vbq vbt vlob vref pdbi vdd 0 khamix_bias

* LOADS
* RF pins terminated, LO pins on 50 ohm, IF held at the common-mode reference
xterm rfp rfn 0 khamix_term
xgm rfp rfn sp sn vbn vddgm 0 khamix_gm
xquad sp sn lop lon ifp ifn vlob vlob vbq 0 khamix_quad
rlop lop 0 50
rlon lon 0 50
eifp ifp 0 vref 0 1
eifn ifn 0 vref 0 1
rvbt vbt 0 1meg

.control
set num_threads=1

* OPERATING POINT
op
let vbn_v = v(vbn)
let vbq_v = v(vbq)
let vlob_v = v(vlob)
let vref_ratio = v(vref)/v(vdd)
let vx_v = v(xgm.xp)
let xr_error_mv = 1e3*(v(xbias.xr) - v(xgm.xp))
let feed_drain_error_mv = 1e3*(v(xbias.vcn) - v(xbias.dref))
let dref_error_mv = 1e3*(v(xbias.dref) - v(xbias.xr))
let vs_quad_v = v(sp)
print vbn_v vbq_v vlob_v vref_ratio vx_v xr_error_mv dref_error_mv feed_drain_error_mv vs_quad_v

* CURRENTS
let igm_ma = 1e3*i(vgmsupply)/2
let i_sink_ma = 1e3*@n.xquad.xms1.nsg13_lv_nmos[ids]
let i_feed_ua = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
let i_amp_ua = 1e6*@n.xbias.xel1.nsg13_lv_nmos[ids]
let i_bias_ua = -1e6*(i(vdd) + i(vgmsupply))
print igm_ma i_sink_ma i_feed_ua i_amp_ua i_bias_ua

* START-UP
* Settling is the last time point outside 1% of the value at 1 us. The check
* against the operating point catches a run that has not settled by then.
tran 0.5n 1u 0 1n
let settle_ns = 0
let end_vs_op_mv = 0
foreach node vbn vbq vlob vref
  let final = v($node)[length(time)-1]
  let outside = abs(v($node)/final - 1) gt 0.01
  let t_ns = 1e9*vecmax(time*outside)
  echo "settle_ns_$node = $&t_ns"
  let settle_ns = max(settle_ns, t_ns)
  let end_vs_op_mv = max(end_vs_op_mv, 1e3*abs(final - op1.v($node)))
end
print settle_ns end_vs_op_mv
.endc

.end
