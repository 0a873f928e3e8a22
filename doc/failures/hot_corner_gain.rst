Conversion gain at the hot corners
==================================

Failure
-------
The conversion gain at 7656 MHz falls to 5.84 dB at ss_hot and 4.81 dB at ss_hot_bcs
(``signoff run``, schematic), against 7 dB. The 3432 and 6072 MHz points also miss at
ss_hot_bcs.

Cause
-----
The loss chain (see the gain loss chain note) shows eta of 0.51 at ss_hot_bcs and 7656 MHz
against the plan's 0.64, with the shared drain the largest loss. On top of that the
transconductor's mirror holds its current near 2.66 mA per side at ss_hot, where gm falls to 45
mS, and the bcs load is 5% lower.

Attempts
--------
==========================================================  =========================
Change                                                      Worst conversion gain
==========================================================  =========================
Transconductor at 1.69 mA per side, 320 fF input            2.78 dB at tt (6072 MHz)
Transconductor at 3.05 mA per side, neutralized             5.73 dB at tt (7656 MHz)
No neutralization, 96 um switches (kept)                    4.81 dB at ss_hot_bcs
Quad at 1.56 mA per side instead of 1.25 mA                 +0.04 dB at tt, 6072 MHz,
                                                            not kept for 0.6 mW
==========================================================  =========================

Fix
---
Not found yet. The row stays open with its best figure. A transconductor bias that rises with
temperature is the next candidate, with the X headroom at ss_hot as its limit.
