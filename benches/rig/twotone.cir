.param vdd=1.2
* -30 dBm available per tone into 100 ohm differential
.param atone=14.14m alo=0.447
.param f1=6080e6 f2=6120e6 flo=5920e6
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100u

* TWO TONES, 50 ohm per side
vrfp1 srfp1 0 sin(0 {atone} {f1} 0 0 0)
vrfp2 srfp srfp1 sin(0 {atone} {f2} 0 0 0)
vrfn1 srfn1 0 sin(0 {atone} {f1} 0 0 180)
vrfn2 srfn srfn1 sin(0 {atone} {f2} 0 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

* LO
vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 khamix

* IF LOAD
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set fourgridsize=16384
set nfreqs=7
save v(ifp) v(ifn)

* 30 ns settling, then the 25 ns common period of every tone
tran 2p 55n 0 2p
fourier 40e6 v(ifp)-v(ifn)

* IF bins: IM3 low 120 MHz, tones 160 and 200 MHz, IM3 high 240 MHz
let mag = fourier11[1]
let im3_low = mag[3]
let fund_low = mag[4]
let fund_high = mag[5]
let im3_high = mag[6]
echo "tone_dbm -30" > tones.txt
echo "im3_low $&im3_low" >> tones.txt
echo "fund_low $&fund_low" >> tones.txt
echo "fund_high $&fund_high" >> tones.txt
echo "im3_high $&im3_high" >> tones.txt
.endc
