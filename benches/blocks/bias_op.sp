khamix bias block operating point and start-up

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

.include ../../ip/khamix_bias.spice

* SUPPLY AND REFERENCE
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iref vdd iref dc 100u

xbias iref vbn vbq vbt vlob vref vdd 0 khamix_bias

* STAND-IN LOADS
* One quad sink at the quad source level, and one transconductor NMOS at the
* lowest shared drain level (ng assumed).
vsink dsink 0 dc 0.25
xsink dsink vbq 0 0 sg13_lv_nmos w=80u l=0.26u ng=16
vgm dgm 0 dc 0.35
xgm dgm vbn 0 0 sg13_lv_nmos w=195u l=0.13u ng=40

.control
set num_threads=1

* OPERATING POINT
op
let vbn_v = v(vbn)
let vbq_v = v(vbq)
let vlob_v = v(vlob)
let vref_v = v(vref)
let vbt_v = v(vbt)
let vref_ratio = v(vref)/v(vdd)
let srep_v = v(xbias.srep)
let sink_replica_vds_v = v(xbias.dq)
let feed_vds_v = v(xbias.vcn)
print vbn_v vbq_v vlob_v vref_v vbt_v vref_ratio srep_v sink_replica_vds_v feed_vds_v

* BRANCH CURRENTS
let i_diode_ua = 1e6*@n.xbias.xmn0.nsg13_lv_nmos[ids]
let i_feed_ua = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
let i_vlob_ua = 1e6*@n.xbias.xms.nsg13_lv_nmos[ids]
let i_vbq_ua = 1e6*@n.xbias.xmq.nsg13_lv_nmos[ids]
let i_vbt_ua = 1e6*@n.xbias.xmt.nsg13_lv_nmos[ids]
let i_startup_ua = 1e6*@n.xbias.xmsu.nsg13_lv_nmos[ids]
let i_vref_ua = 1e6*v(vref)/@n.xbias.xrbot.nr1[r_dc]
let i_supply_ua = -1e6*i(vdd)
print i_diode_ua i_feed_ua i_vlob_ua i_vbq_ua i_vbt_ua i_startup_ua i_vref_ua i_supply_ua

* STAND-IN CURRENTS
let i_sink_ma = -1e3*i(vsink)
let sink_error_pct = 100*(i_sink_ma/1.25 - 1)
let i_gm_ma = -1e3*i(vgm)
let gm_error_pct = 100*(i_gm_ma/3.25 - 1)
print i_sink_ma sink_error_pct i_gm_ma gm_error_pct

* START-UP
* Settling is the last time point outside 1% of the value at 1 us. The check
* against the operating point catches a run that has not settled by then.
tran 0.5n 1u 0 1n
let points = length(time)
print points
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
