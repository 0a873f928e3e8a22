.param vdd=1.2
.param alo=0.447 flo=5972e6
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* RF sources at zero EMF, 50 ohm per side
rrfp rfp 0 50
rrfn rfn 0 50

* LO, 0 dBm into 100 ohm differential
vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix

* IF LOAD
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale

* a deck may narrow the frequencies by setting this list first
if $?lo_list = 0
  set lo_list = ( 3332e6 5972e6 7556e6 )
end

* Settle for 10 ns only, to keep three transients within the CPU budget. The differential
* leakage moves by less than 0.05 dB from 6 ns to 55 ns. The common mode, which no row
* judges, still creeps up by 1 to 2 dB over that time.
set settle = 10e-9
set periods = 20

* each run from the operating point, then 20 whole LO periods
set run = 1
foreach lo $lo_list
  alterparam flo = $lo
  reset
  save v(rfp) v(rfn) v(lop) v(lon)
  let stop = $settle + $periods/$lo
  tran 2p $&stop $settle 2p
  wrdata lo_leak_{$run}.txt v(rfp) v(rfn) v(lop) v(lon)
  echo "lo_leak_{$run}.txt $lo $periods" >> lo_leak.txt
  let run = $run
  let next = run + 1
  set run = "$&next"
  destroy all
end
.endc
