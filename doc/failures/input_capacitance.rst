Input capacitance against conversion gain
=========================================

Failure
-------
The transconductor sized to the plan (NMOS 195 um, PMOS 90 um, 4 pF pin MIMs, 3.05 mA per
side) loads each pin with 487 to 516 fF at 8 GHz (block deck ``benches/blocks/gm_ac.sp``, all five
corners), against the 320 fF budget, and the specification's S11 of -8 dB is missed by about
2 dB.

Cause
-----
The kit's sg13_lv devices have 0.42 fF/um (NMOS) and 0.39 fF/um (PMOS) of gate-drain
capacitance, almost all of it overlap. The gate sees Cgs + 2Cgd, about 1.67 fF/um, where the
plan counted 1.25 fF/um. The pin MIMs also carry about 26 fF of bottom plate each. At the plan's
current, 50 mS per side needs close to 500 fF.

Attempts
--------
All runs are on the schematic. Current, input capacitance and S11 are the range or the worst
over the five corners.

=======================================  ==========  =========  ===============  ==========================
Transconductor per side                  mA          Cin fF     S11 dB           Gain at 6072 MHz, tt
=======================================  ==========  =========  ===============  ==========================
NMOS 108u, PMOS 50u, 3 pF, neutralized   1.44-1.89   279-308    -8.88            2.78 dB, whole mixer
NMOS 63u at 44 uA/um, PMOS 80u, 3 pF     2.29-2.79   272-296    -9.18            not run; about 5.4 dB,
                                                                                 scaled from gm at 7656 MHz
                                                                                 (26.0 against 34.6 mS)
NMOS 195u, PMOS 90u, 4 pF, neutralized   2.59-3.41   468-510    -5.41            6.58 dB, whole mixer
No neutralization, 96u switches (kept)   2.59-3.41   447-516    -5.82            7.92 dB, whole mixer
=======================================  ==========  =========  ===============  ==========================

The first three lines are block-deck figures (``benches/blocks/gm_ac.sp`` with a 50 ohm quad stand-in)
over the five corners, except the gain column, which is the whole mixer at tt. The last line's
S11 is the ``sparam`` bench on the whole mixer.

Fix
---
None that keeps the main function. The row function_tt needs about 39 mS at the quad port, and
every transconductor under 320 fF gave 24 to 30 mS. We kept the last line of the table, so the
s11 row stays open with -5.82 dB at ss_cold. A lower termination (about 36 ohm) would gain about
0.5 dB of S11 at 8 GHz and was not tried, because it does not reach -8 dB either.
