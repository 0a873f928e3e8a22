Bias start-up at ss_cold
========================

Failure
-------
The whole mixer took 1010 ns from 90% of the supply to a settled IF common mode and supply
current at ss_cold, over the 1000 ns limit (``startup`` bench).

Cause
-----
The PMOS feed of the bias block is cascoded by a device whose gate is VLOB, so the feed and
VLOB hold each other up. Only a 1 um start-up device carried the feed while VLOB was low, and
VLOB also charges the quad's two 2 pF LO coupling MIMs through their rhigh feeds. VLOB then
crept up at about 1 V/us.

Fix
---
The start-up device is 4 um wide, and the transconductor's gate feeds are 10 kohm instead of 31
kohm. The start-up bench now reads 315 to 613 ns over the five corners, and the start-up device
carries 0.11 uA at ss_hot in normal operation.

Start-up with the error amplifier
---------------------------------
The error amplifier that holds the reference drain at the X level starts from xsu0 (see the
note on bias mirror errors), and the feed cascode now takes its gate from the replica stack
instead of VLOB. The ``startup`` bench on the schematic reads 506 ns at ss_cold, 475 ns at
ss_hot, 383 ns at ss_hot_bcs, 338 ns at tt and 242 ns at ff_cold. The start-up was not run at
the crossings.
