.param vdd=1.2
.param alo=0.447 flo=3168e6 frf=3432e6 fif=264e6 arf=10m twake=20n
.csparam idd_design={idd_design}
.csparam cm_design={cm_ratio*vdd}
.csparam fif={fif}
.option method=gear reltol=1e-4

* the mixer's supply apart from the reference's
vdd vdd 0 dc {vdd}
vmix vdd vddmix 0

* REFERENCE
* the PMOS mirror of the late-reference bench, present throughout
xmr0 rd rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmr1 iref rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
isink rd 0 dc 100u
cpin iref 0 0.5p
* a start near the pin's level and the IF at its design common mode, as in the late-reference bench
.nodeset v(iref)=0.4 v(ifp)={cm_ratio*vdd} v(ifn)={cm_ratio*vdd}

* The operating point sees PD low, the live state; the run starts powered down. A source's
* dc value is not enough: where the operating point falls back to source stepping, ngspice
* takes the waveform's first value.
.param pd_rest=0
vpd pd 0 pwl(0 {pd_rest*vdd} {twake} {pd_rest*vdd} {twake+2n} 0)

* the LO and an RF tone at band 1's centre, both running throughout
vrfp srfp 0 sin(0 {arf} {frf} 0 0 0)
vrfn srfn 0 sin(0 {arf} {frf} 0 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50
vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref pd vddmix 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

* The run starts where a long power-down leaves every node, VREF too: the split MIM holds
* it only for a while, and leakage then pulls it towards VDD.

.control
set num_threads=1
set wr_singlescale

* TARGET
op
let cm_op = (v(ifp)+v(ifn))/2
let idd_op = i(vmix)
echo "idd_op $&idd_op" > target.txt
echo "cm_op $&cm_op" >> target.txt
echo "idd_design $&idd_design" >> target.txt
echo "cm_design $&cm_design" >> target.txt
alterparam pd_rest=1
reset

* WAKE
save v(vdd) v(pd) v(ifp) v(ifn)
tran 25p 1080n 0 25p
let wakewave = v(vdd) - v(pd)
let cm = (v(ifp)+v(ifn))/2
let dif = v(ifp) - v(ifn)
echo "stop_at 1080e-9" > timing.txt
echo "if_hz $&fif" >> timing.txt
wrdata wake.txt wakewave cm dif
.endc
