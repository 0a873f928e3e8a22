.option method=gear reltol=1e-4
.csparam idd_design={idd_design}
.csparam cm_design={cm_ratio*vdd}
.csparam t_release={t_release}
.csparam t_stop={t_stop}

* the mixer's supply apart from the reference's
* The operating point sees the live state with in_op = 1, because where it falls back to source
* stepping ngspice takes each waveform's first value.
.param in_op=1
vdd vdd 0 pwl(0 {in_op*vdd + (1 - in_op)*vdd_start} {t_ramp} {vdd})
vmix vdd vddmix 0

* REFERENCE
* the PMOS mirror of the late-reference bench, its input switched by ref_off and ref_on
xmr0 rd rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmr1 rdout rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
isink rd 0 dc 100u pwl(0 100u {ref_off} 100u {ref_off+10n} {ref_low} {ref_on} {ref_low} {ref_on+10n} 100u)
vpin rdout iref 0
cpin iref 0 0.5p
* a start near the pin's level and the IF at its design common mode, as in the wake bench;
* without the IF the live operating point does not converge at ss_cold
.nodeset v(iref)=0.4 v(ifp)={cm_ratio*vdd} v(ifn)={cm_ratio*vdd}

* PD from a driver on its own supply: pd_start at the start, up to pd_high from t_enter over
* pd_edge, down again from t_release over pd_edge
vpd pd 0 pwl(0 {(1 - in_op)*pd_start} {t_enter} {(1 - in_op)*pd_start} {t_enter+pd_edge} {(1 - in_op)*pd_high}
+ {t_release} {(1 - in_op)*pd_high} {t_release+pd_edge} 0)

rrfp rfp 0 50
rrfn rfn 0 50
* the LO pins on their sources, quiet: these cases judge the bias and the CMFB
rlop lop 0 50
rlon lon 0 50

xdut rfp rfn lop lon ifp ifn iref pd vddmix 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale

* TARGET, the live operating point at full VDD with PD low
op
let cm_op = (v(ifp)+v(ifn))/2
let idd_op = i(vmix)
echo "idd_op $&idd_op" > target.txt
echo "cm_op $&cm_op" >> target.txt
echo "idd_design $&idd_design" >> target.txt
echo "cm_design $&cm_design" >> target.txt
alterparam in_op=0
reset

save v(vdd) v(pd) v(ifp) v(ifn) i(vmix) v(iref) v(xdut.vref) v(xdut.pdbi)
tran 0.1n $&t_stop 0 1n
let cm = (v(ifp)+v(ifn))/2
let idd = i(vmix)
let wakewave = v(vdd) - v(pd)
echo "t_release $&t_release" > timing.txt
echo "t_stop $&t_stop" >> timing.txt
wrdata case.txt v(vdd) v(pd) cm idd v(iref) v(xdut.vref) v(xdut.pdbi)
.endc
