.param vdd=1.2
* form 1 is the grounded form of the next stage
.param form=0
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iref 100u

* RF terminated, LO pins at rest through the source resistance
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix

* NEXT STAGE AT 70% OF ITS CAPACITANCE, floating or grounded
* cnext is the floating form's value, and the datasheet's smallest IF load capacitance
.param cnext=0.7p
cfloat ifp ifn {cnext*(1-form)+1a}
cgndp ifp 0 {2*cnext*form+1a}
cgndn ifn 0 {2*cnext*form+1a}
rif ifp ifn 2k

* KICK
* 20 fC each way at 1 ns, from IFN into IFP
ikick ifn ifp pulse(0 0.5m 1n 10p 10p 30p 1)

* The early window is the first 5 ns after the kick and the late window 10 to 15 ns after
* it. A response under 1 mV in the early window prints no figure, so a dead port fails.
.control
set num_threads=1
set valid = 1
foreach form 0 1
  alterparam form = $form
  reset
  save v(ifp) v(ifn)
  tran 5p 16n 0 5p
  let vdiff = v(ifp) - v(ifn)
  meas tran base avg vdiff from=0.5n to=1n
  let deviation = abs(vdiff - base)
  meas tran early max deviation from=1n to=6n
  meas tran late max deviation from=11n to=16n
  if early < 1m
    echo "kick: no IF response in form $form"
    set valid = 0
  end
  let ratio = late/max(early, 1e-12)
  if $form = 0
    set floating = "$&ratio"
  else
    set grounded = "$&ratio"
  end
  destroy all
end

if $valid = 1
  let decay_floating = $floating
  let decay_grounded = $grounded
  let decay_ratio = max(decay_floating, decay_grounded)
  print decay_floating decay_grounded decay_ratio
end
.endc
