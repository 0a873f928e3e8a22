Khamix gain losses by mechanism, LO running
.include ../ip/khamix.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
* IF 264 MHz puts the RF, the LO and the IF on harmonics of one period
.param frf=6072e6 fif=264e6 flo={frf-fif}
* -40 dBm available into 100 ohm differential
.param arf=4.47m alo=0.447
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iref 100u

vrfp srfp 0 sin(0 {arf} {frf} 0 0 0)
vrfn srfn 0 sin(0 {arf} {frf} 0 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set fourgridsize=16384
set nfreqs=2

* small-signal gm of each device at rest
op
let gmn = @n.xdut.xcore.xgm.xmnp.nsg13_lv_nmos[gm]
let gmp = @n.xdut.xcore.xgm.xmpp.nsg13_lv_pmos[gm]
set gmn = "$&gmn"
set gmp = "$&gmp"
let gm = 1000*(gmn + gmp)
echo "gm_ms = $&gm"
destroy all

set run = 1
foreach rf 3432e6 6072e6 7656e6
  alterparam frf = $rf
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn)
  save v(xdut.xcore.xgm.gnp) v(xdut.xcore.xgm.gnn) v(xdut.xcore.xgm.gpp) v(xdut.xcore.xgm.gpn)
  save @r.xdut.xcore.xgm.xccp.r1[i] @r.xdut.xcore.xgm.xccn.r1[i]
  save @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm2.nsg13_lv_nmos[ids]
  save @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
  tran 1p 23.7879n 19.5n 1p
  let ids1 = @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[ids]
  let ids2 = @n.xdut.xcore.xquad.xm2.nsg13_lv_nmos[ids]
  let ids3 = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids]
  let ids4 = @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
  let pin = v(rfp) - v(rfn)
  let drive = $gmn*(v(xdut.xcore.xgm.gnp) - v(xdut.xcore.xgm.gnn)) + $gmp*(v(xdut.xcore.xgm.gpp) - v(xdut.xcore.xgm.gpn))
  let coupled = @r.xdut.xcore.xgm.xccp.r1[i] - @r.xdut.xcore.xgm.xccn.r1[i]
  let switched = ids1 + ids2 - ids3 - ids4
  let ifcurrent = ids1 + ids4 - ids2 - ids3
  let ifvolts = v(ifp) - v(ifn)
  fourier $rf pin drive coupled switched
  fourier 264e6 ifcurrent ifvolts

  let first = $run
  let second = first + 1
  let a_pin = fourier{$&first}1[1]
  let a_drive = fourier{$&first}2[1]
  let a_coupled = fourier{$&first}3[1]
  let a_switched = fourier{$&first}4[1]
  let a_if = fourier{$&second}1[1]
  let a_ifv = fourier{$&second}2[1]
  let a_pin = a_pin[1]
  let a_drive = a_drive[1]
  let a_coupled = a_coupled[1]
  let a_switched = a_switched[1]
  let a_if = a_if[1]
  let a_ifv = a_ifv[1]
  let gm_total = $gmn + $gmp
  let pin_divider = a_drive/(gm_total*a_pin)
  let drain_share = a_coupled/a_drive
  let source_share = a_switched/a_coupled
  let switching = a_if/(2/pi*a_switched)
  let reff = a_ifv/a_if
  let gm_eff = 1000*a_coupled/a_pin
  let eta_q = source_share*switching
  let gain = 20*log10(a_ifv/a_pin)
  echo "losses $rf pin_divider $&pin_divider drain $&drain_share source $&source_share switching $&switching reff $&reff gain_264_db $&gain"
  echo "budget $rf gm_eff_ms $&gm_eff eta_q $&eta_q zif_ohm $&reff"

  let next = first + 2
  set run = "$&next"

  * share of the LO period with both switches of a pair under 5% of the sink current
  linearize ids1 ids2
  let sink = mean(ids1 + ids2)
  let gap = mean((ids1 lt 0.05*sink) * (ids2 lt 0.05*sink))
  echo "gap $rf $&gap"
  destroy all
end
.endc
.end
