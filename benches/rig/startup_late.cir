.param vdd=1.2
.param alo=0.447 flo=5972e6 tref=1100n tlo=2200n
.csparam idd_design={idd_design}
.csparam cm_design={cm_ratio*vdd}
.option method=gear reltol=1e-4

* 100 ns supply ramp
* The operating point sees in_op = 1, because where it falls back to source stepping ngspice
* takes each waveform's first value, and the run starts from a dead supply with in_op = 0.
.param in_op=1
vdd vdd 0 pwl(0 {in_op*vdd} 100n {vdd})
vmix vdd vddmix 0

* REFERENCE
* A PMOS mirror at VDD, as a reference generator delivers it, so the pin can never rise above
* VDD. Its input current arrives 1 us after the supply with a 10 ns edge.
xmr0 rd rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmr1 iref rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
vsense rd rdsink 0
isink rdsink 0 pwl(0 {in_op*100u} {tref} {in_op*100u} {tref+10n} 100u)
cpin iref 0 0.5p

* Without a start near the pin's level and VBN near its level, the operating point fails every
* stepping at ss_cold or ss_hot_bcs.
.nodeset v(iref)=0.4 v(xdut.vbn)=0.7

rrfp rfp 0 50
rrfn rfn 0 50

* LO balanced until tlo, then running for the last 50 ns
vlop slop 0 sin(0 {alo} {flo} {tlo} 0 0)
vlon slon 0 sin(0 {alo} {flo} {tlo} 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vddmix 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale

* TARGET
* the live operating point with the reference present; the mixer's own supply current alone
op
let cm_op = (v(ifp)+v(ifn))/2
let idd_op = i(vmix)
let iref_pin = v(iref)
let iref_ua = 1e6*i(vsense)
echo "iref_pin_v = $&iref_pin"
echo "idd_op $&idd_op" > target.txt
echo "cm_op $&cm_op" >> target.txt
echo "idd_design $&idd_design" >> target.txt
echo "cm_design $&cm_design" >> target.txt

* RAMP, THEN THE REFERENCE
alterparam in_op=0
reset
save v(ifp) v(ifn) v(iref) i(vmix) i(vsense)
tran 0.1n 2250n
let cm = (v(ifp)+v(ifn))/2
let idd = i(vmix)
let isrc = i(vsense)
meas tran iref_pin_peak_v max v(iref) from=1100n to=2200n

* settling counts from the reference's arrival, judged up to tlo
echo "lo_start 2200e-9" > timing.txt
echo "final_from 2100e-9" >> timing.txt
wrdata startup.txt isrc cm idd
.endc
