.param vdd=1.2
.param rf_from=4488e6 rf_to=3432e6 fif=264e6
.param lo_from={rf_from-fif} lo_to={rf_to-fif}
.param thop=50n tstop=100n
* -35 dBm available into 100 ohm differential
.param arf=7.95m alo=0.447
.option method=gear reltol=1e-4
.csparam hop_at={thop} stop_at={tstop} if_hz={fif}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* HOPPING RF, 50 ohm per side
* The phase runs on through the hop, so the generators switch frequency without a step.
brfp srfp 0 v = {arf}*sin(2*pi*({rf_from}*min(time, {thop}) + {rf_to}*max(time - {thop}, 0)))
brfn srfn 0 v = -{arf}*sin(2*pi*({rf_from}*min(time, {thop}) + {rf_to}*max(time - {thop}, 0)))
rrfp srfp rfp 50
rrfn srfn rfn 50

* HOPPING LO, low side, at the same instant
blop slop 0 v = {alo}*sin(2*pi*({lo_from}*min(time, {thop}) + {lo_to}*max(time - {thop}, 0)))
blon slon 0 v = -{alo}*sin(2*pi*({lo_from}*min(time, {thop}) + {lo_to}*max(time - {thop}, 0)))
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix

* IF LOAD
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale
echo "hop_at $&hop_at" > hop_timing.txt
echo "stop_at $&stop_at" >> hop_timing.txt
echo "if_hz $&if_hz" >> hop_timing.txt
set stop = "$&stop_at"

* one hop across each band group listed, from the operating point; a deck may narrow the list
if $?group_list = 0
  set group_list = ( 1 3 )
end
set first = 1
foreach group $group_list
  if $group = 1
    alterparam rf_from = 4488e6
    alterparam rf_to = 3432e6
  else
    alterparam rf_from = 6600e6
    alterparam rf_to = 7656e6
  end
  reset
  save v(ifp) v(ifn)
  tran 2p $stop 0 2p
  let vdiff = v(ifp) - v(ifn)
  wrdata hop_bg{$group}.txt vdiff
  if $first = 1
    echo "bg$group" > hop_groups.txt
  else
    echo "bg$group" >> hop_groups.txt
  end
  set first = 0
  destroy all
end
.endc
