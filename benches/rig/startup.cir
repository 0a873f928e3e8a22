.param vdd=1.2
.param alo=0.447 flo=5972e6 tlo=1100n
.csparam idd_design={idd_design}
.csparam cm_design={cm_ratio*vdd}
.option method=gear reltol=1e-4

* 100 ns supply ramp with the reference present throughout
* The operating point sees in_op = 1, because where it falls back to source stepping ngspice
* takes each waveform's first value, and the run starts from a dead supply with in_op = 0.
.param in_op=1
vdd vdd 0 pwl(0 {in_op*vdd} 100n {vdd})
iref vdd iref 100u

* VBN near its level, or the operating point at ss_cold fails every stepping, the dead mixer
* of the planted start-up fault too
.nodeset v(xdut.vbn)=0.7

rrfp rfp 0 50
rrfn rfn 0 50

* LO balanced until tlo, then running for the last 50 ns
vlop slop 0 sin(0 {alo} {flo} {tlo} 0 0)
vlon slon 0 sin(0 {alo} {flo} {tlo} 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale

* TARGET
* the operating point at full VDD; the post-processor reads the whole run unless it is the live one
op
let cm_op = (v(ifp)+v(ifn))/2
let idd_op = -i(vdd)
echo "idd_op $&idd_op" > target.txt
echo "cm_op $&cm_op" >> target.txt
echo "idd_design $&idd_design" >> target.txt
echo "cm_design $&cm_design" >> target.txt

* RAMP
alterparam in_op=0
reset
save v(vdd) v(ifp) v(ifn) i(vdd)
tran 0.1n 1150n
let cm = (v(ifp)+v(ifn))/2
let idd = -i(vdd)
meas tran cm_lo_v avg cm from=1110n to=1150n

* the post-processor judges up to tlo and prints the means over the last 100 ns before it
echo "lo_start 1100e-9" > timing.txt
echo "final_from 1000e-9" >> timing.txt
wrdata startup.txt v(vdd) cm idd
.endc
