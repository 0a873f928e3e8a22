IF flatness with the negative capacitance
=========================================

Failure
-------
With the load at Reff of about 260 ohm per side (rppd 830 ohm a half) and the nic at
Cs = 0.8 pF, the conversion bench read an IF flatness of -1.23 dB at ss_hot_bcs and 3432 MHz
(schematic, ``signoff sim ... conversion``), outside the specification's 1 dB. The IF port bench
put the -3 dB frequency of Z_IF at 416 to 451 MHz over the five corners.

Cause
-----
The cancellation of the pair falls off above gN/(2 pi 2Cs), which is near 370 MHz with gN of
3.7 to 4.7 mS and 2Cs of 1.6 pF. Between 100 and 264 MHz it drops by about a third, so Z_IF droops
even though the net capacitance at 100 MHz is only 1.25 to 1.5 pF per side. We tried to lift it
on the ss_hot_bcs IF port bench:

- Cs of 0.87 and 0.94 pF moved the -3 dB frequency by under 1%.
- A pair of 80 um, or of 80 um at 0.4 mA with its sinks scaled, added its own Cgd and left the
  flatness of Z_IF at -0.72 dB.

Cs is a MIM and moves by about 10% with the cap corner, while the next stage, which is most
of the positive capacitance, does not. At cap bcs the cancellation is 10% smaller, so ss_hot_bcs
is the worst corner (Z_IF flatness -0.48 dB against -0.22 dB at ss_hot).

Fix
---
The load is lowered to Reff of about 240 ohm per side (rppd 630 ohm a half). The conversion bench
then reads -0.10 to -0.91 dB over the five corners. The 0.7 dB target is still missed at 3432 MHz
at ss_hot (-0.75 dB) and ss_hot_bcs (-0.91 dB). The first circuit showed the same 0.25 dB of
extra droop at 3432 MHz against 7656 MHz, so part of it is not in the IF port.

Runs
----
IF flatness of the conversion bench at 3432, 6072 and 7656 MHz, schematic:

==============  =====================  ======================  =====================
Reff per side   tt (dB)                ss_hot_bcs (dB)         rppd a half
==============  =====================  ======================  =====================
about 260 ohm   -0.90, -0.61, -0.53    -1.23, -0.95, -0.87     830 ohm
about 250 ohm   -0.72, -0.44, -0.37    -1.03, -0.77, -0.69     700 ohm
about 240 ohm   -0.62, -0.35, -0.28    -0.91, -0.66, -0.59     630 ohm
about 215 ohm   -0.44, worst           -0.68, worst            535 ohm
==============  =====================  ======================  =====================

With the smaller transconductor in place the gain had 2.6 dB to spare at ss_hot_bcs, so the
rppd halves were shortened once more to 535 ohm (Reff near 215 ohm in the ``if_port`` bench at
tt). The conversion bench then reads -0.22 to -0.44 dB at tt and -0.48 to -0.68 dB at
ss_hot_bcs, and the lowest gain falls from 9.61 to 8.98 dB (ss_hot_bcs). The ``if_port`` pole
is 469 MHz at ss_hot and 494 MHz at tt, still under the plan's 500 MHz at four corners, but the
flatness row has 0.3 dB left for the extracted core.
