Neutralization costs gain
=========================

Failure
-------
With cross-coupled MIMs from each shared drain to the other side's gates, the whole mixer gave
5.93 dB at 6072 MHz and IF 264 MHz at tt (``losses`` bench), and 6.58 dB at IF 100 MHz, short of
function_tt.

Cause
-----
Cc into the low impedance of the quad holds the voltage gain from gate to X near 1. The gate
then sees about Cgs + 2Cgd with or without neutralization, while the neutralization MIMs draw
RF current from X. Removing them moved the shared-drain factor from 0.61 to 0.69 and the gain by
+1.0 dB, and the input capacitance from 496 to 506 fF (S11 -5.51 to -5.88 dB, the real part of
the input rose).

Fix
---
No neutralization capacitors. The sparam bench still bounds the gate-side conductance at -5 mS
or more up to 20 GHz, and it reads 0.97 mS or more at every corner.
