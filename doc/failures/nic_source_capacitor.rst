Source capacitor against the stability rule
===========================================

Failure
-------
A source capacitor of 24 um by 24 um (0.87 pF at typ) gave the flattest IF port, but at cap wcs it
is 0.95 pF. Then 2Cs is 1.91 pF, above the 1.89 to 1.90 pF of positive capacitance per side with
the next stage at 70% of its capacitance, so the rule that keeps 2Cs under the positive
capacitance at every corner was broken.

Cause
-----
The positive capacitance per side is mostly the next stage (1.4 pF at 70%), which does not move
with the cap corner, while Cs does. We read the positive capacitance from the IF port bench with
Cs shrunk to a few femtofarads and 0.7 pF across the IF. It was 1.89 pF at tt, 1.90 pF at
ss_cold and ss_hot and 1.89 pF at ff_cold.

Fix
---
Cs is 23 um by 23 um, 0.80 pF at typ and 0.88 pF at wcs, so 2Cs stays 8% under the positive
capacitance at wcs. The kick bench reads a decay ratio of 5e-7 or less at the five corners and
at the three crossings. As a check of the margin, Cs of 1.74 pF (2Cs well over the positive
capacitance) still decayed in the kick bench at tt (ratio 1.4e-4), because the pair's
conductance term G tau holds the zeros in the left half plane. The rule is kept as the design
limit all the same.
