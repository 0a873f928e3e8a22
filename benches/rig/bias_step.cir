.param vdd=1.2
.param tstep=40n
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* REFERENCE STEP
* 5% more reference current with a 1 ns edge, from the operating point
iref vdd iref pwl(0 100u {tstep} 100u {tstep+1n} 105u)
cpin iref 0 0.5p                                        ; pin and wiring, as in the late-reference start-up

rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1
save v(xdut.vbn)
tran 0.05n 240n 0 0.05n
let vbn = v(xdut.vbn)
meas tran before avg vbn from=30n to=40n
meas tran late avg vbn from=200n to=220n
meas tran after avg vbn from=220n to=240n

* overshoot past the final value, as a share of the step
let step = after - before
let beyond = (vbn - after)*step/(step*step)
meas tran peak_beyond max beyond from=41n to=240n
let overshoot = 100*max(peak_beyond, 0)
let step_mv = 1000*step
echo "vbn_step_mv = $&step_mv"

* a loop still moving at the end makes the overshoot meaningless
let drift = 100*abs(after - late)/abs(step)
echo "final_drift_pct = $&drift"
echo "overshoot_pct = $&overshoot"
.endc
