CMFB input pair headroom
========================

Failure
-------
An OTA input pair of w=2u l=0.5u, in weak inversion, let the tail node rise to within 0.09 V
of VCMP at the ss corners. The DC loop gain fell to 26 dB at ss_hot, and the high gm/ID of the
pair gave only 59 degrees at ff_cold with a 4 pF compensation MIM (``benches/blocks/cmfb_loop.sp``).

Cause
-----
VCMP must sit near VDD less the load PMOS's Vsg, 0.35 V at ss_cold. A weak-inversion pair puts
its sources only a little below its gates, so the tail device ran out of headroom.

Fix
---
The pair is w=0.5u l=0.5u in moderate inversion. The block deck then reads 72 to 84 degrees
and 33 to 43 dB over the corners, and the whole-mixer cmfb bench 72.7 to 82.7 degrees.

Raised common mode
------------------
The IF common mode later moved to 0.72 VDD, and the load sources grew to 400 um at L = 0.2 um for
1.5 mA each. The input pair is now w=0.5u l=1u, which adds about 20 mV of Vgs at ss_cold, and the
OTA's PMOS mirror follows the new load density (w=1.28u l=0.2u at 4.8 uA). The block deck then
reads, at ss_cold, the tail at 0.20 V (its Vdsat is 0.15 V) and the output device's Vds at
0.28 V. The whole-mixer cmfb bench reads 81.6 to 84.2 degrees and a loop gain of 45 to 49 dB over
the five corners, 82.5 degrees at tt. Note that this bench does not include the nic, whose drains
add a little CM conductance and capacitance.
