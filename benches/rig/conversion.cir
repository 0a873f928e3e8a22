.param vdd=1.2
.param frf=6072e6 fif=100e6 flo={frf-fif}
* -35 dBm available into 100 ohm differential, well inside the linear range
.param arf=7.95m alo=0.447
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* RF, 50 ohm per side
vrfp srfp 0 sin(0 {arf} {frf} 0 0 0)
vrfn srfn 0 sin(0 {arf} {frf} 0 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

* LO, 0 dBm into 100 ohm differential, low side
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
set fourgridsize=8192
set nfreqs=2

* a deck may narrow the frequencies by setting these lists first
if $?rf_list = 0
  set rf_list = ( 3432e6 6072e6 7656e6 )
end
if $?if_list = 0
  set if_list = ( 100e6 264e6 )
end

* 30 ns settling, then one whole IF period in the window
set run = 1
foreach rf $rf_list
  foreach fi $if_list
    alterparam frf = $rf
    alterparam fif = $fi
    reset
    save v(rfp) v(rfn) v(ifp) v(ifn)
    let stop = 30n + 1/$fi
    tran 2p $&stop 0 2p
    let run = $run
    let second = run + 1
    fourier $fi v(ifp)-v(ifn)
    fourier $rf v(rfp)-v(rfn)
    let out = fourier{$&run}1[1]
    let inp = fourier{$&second}1[1]
    let gain = 20*log10(out[1]/inp[1])
    if $fi = 100e6
      set low = $&gain
      if $rf = 6072e6
        echo "gain_6072_db = $low"
      end
    else
      echo "gain_db = $low"
      let flat = gain - $low
      echo "if_flatness_db = $&flat"
    end
    let next = run + 2
    set run = "$&next"
    destroy all
  end
end
.endc
