VREF after a long power-down
============================

Failure
-------
The first power-down circuit cut the rhigh divider of VREF at both ends, so that its split MIM
would hold 0.72 VDD through power-down. A wake started from where a long power-down leaves
every node (the bench's operating point with PD high) did not settle: at tt the IF common mode
rose to 0.98 V within 400 ns of the release and was still 0.915 V, 6% over the live 0.864 V,
1 us after it (trial deck on the schematic, LO and RF running, not kept).

Cause
-----
Leakage through the two off switches sets where VREF rests in power-down, and the upper PMOS
switch leaks more than the lower NMOS one. With VREF started at 0.72 VDD in power-down
(``pd_droop`` on the schematic), VREF moved 0.37 mV in 10 us and 36 mV in 1 ms at tt, 0.56 mV
and 54 mV at ss_hot, and 42 mV in 10 us at ff, 1.32 V, 85 C. It rests at 0.99 VDD at every
corner. The divider was about 240 plus 620 kohm, so VREF came back through 173 kohm into its
2.9 pF, a time constant near 0.5 us.

Fix
---
The split MIM cannot hold VREF for an unbounded power-down, so the divider was made fast
instead. It is now rppd with the same segments (0.5 by 10 um, 7 and 18 of them), 38 and 98 kohm,
27 kohm at VREF, which gives an 80 ns time constant and 8.8 uA at 1.2 V in operation. The same
segments keep the bend share of the old divider, and VREF sits at 0.7208 to 0.7210 VDD over the
five corners, as before (0.7209 to 0.7210). Shorter rhigh segments of the same resistance were
tried first (1 by 3 um): their bends moved the ratio to 0.7247, and trimming it with the upper
switch's on-resistance left 0.7158 at ss_hot_bcs. The divider is still cut at both ends, so a
short power-down wakes from VREF held.

Bench trap
----------
The wake bench first set PD with a source whose dc value was 0 and whose waveform started at
VDD, so that the operating point would be the live target. At ss_cold the operating point
failed every stepping and fell back to source stepping, where ngspice takes the waveform's
first value: the target was the powered-down state (9 nA, common mode 0.57 V). The benches now
compute the target with a parameter that holds PD low, then set it with ``alterparam`` and
``reset`` before the transient.

The same trap caught the late-reference start-up once the bias block was simulated from its
layout. At ss_cold its operating point fell back the same way, took the supply's first value,
0 V, and the row read the whole run, 1091 ns (sign-off run on a clean clone). With the supply
and the reference held by the same kind of parameter, the operating point then failed
outright on the trimmed bias netlist, while the joined and the finger by finger ones converged
(operating point alone, ngspice on the run's deck). The three agree at DC, so the failure lies
in Newton's path, not in the circuit. A start with the IF nodes at their design common mode
(``.nodeset``) mended ss_cold but failed at ss_hot_bcs, and it also kept the start-up bench's
planted fault, a dead mixer, from converging at ss_cold, so the fault read no value instead of a
miss (sign-off run on a clean clone). A start with VBN near its level, 0.7 V, converges at once
at all five corners, in the live state for both start-up benches (736.65 ns at ss_cold and
535.95 ns at ss_hot_bcs for the late reference) and in the dead state for the fault (1010 ns at
every corner). The wake bench keeps the start at the IF common mode, with which its target is
live at every corner, at ss_hot_bcs after source stepping with PD held low. The start-up rows judge against a target only if it is live, so a node set that led
elsewhere would read the whole run.

The power-down cases' rig started only the reference pin, and ``make pd_cases`` stopped at its
first bench: at ss_cold the operating point of ``pd_ramp`` failed gmin and source stepping and
the transient fallback. VBN at 0.7 V, as in the start-up benches, did not converge it there
(operating point alone, ngspice on the run's deck). The IF at its design common mode, as in the
wake bench, did, and with it the four case benches end at all five corners with every target
live (``make pd_cases`` on a clean clone).
