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
