.param vdd=1.2
* -30 dBm, then -25 dBm available per tone into 100 ohm differential
.param atone=14.14m asecond=25.15m alo=0.447
.param f1=6080e6 f2=6120e6 flo=5920e6
.option method=gear reltol=1e-4

* TIMING
* Read the first level from 125 ns, because the IF common mode recovers from the LO start
* through the CMFB with a time constant of up to 19 ns (ss_hot). The level step lies on the
* 25 ns common period, so the added tones stay in phase with the first ones.
.param period=25n tfirst=125n
.param tstep={tfirst+2*period} tsecond={tstep+period}
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam tsecond={tsecond}
.csparam period={period}
.csparam tsave={tfirst-1n}
.csparam tstop={tsecond+2*period}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* TWO TONES, 50 ohm per side, raised to the second level at tstep
vrfp1 srfp1 0 sin(0 {atone} {f1} 0 0 0)
vrfp2 srfp2 srfp1 sin(0 {atone} {f2} 0 0 0)
vrfp3 srfp3 srfp2 sin(0 {asecond-atone} {f1} {tstep} 0 0)
vrfp4 srfp srfp3 sin(0 {asecond-atone} {f2} {tstep} 0 0)
vrfn1 srfn1 0 sin(0 {atone} {f1} 0 0 180)
vrfn2 srfn2 srfn1 sin(0 {atone} {f2} 0 0 180)
vrfn3 srfn3 srfn2 sin(0 {asecond-atone} {f1} {tstep} 0 180)
vrfn4 srfn srfn3 sin(0 {asecond-atone} {f2} {tstep} 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

* LO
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
save v(ifp) v(ifn)

* two common periods at each level, read by the post-processor
tran 2p $&tstop $&tsave 2p
let if = v(ifp)-v(ifn)
wrdata if.txt if
echo "tone_dbm -30" > tones.txt
echo "second_tone_dbm -25" >> tones.txt
echo "first_start $&tfirst" >> tones.txt
echo "level_step $&tstep" >> tones.txt
echo "second_start $&tsecond" >> tones.txt
echo "period $&period" >> tones.txt
.endc
