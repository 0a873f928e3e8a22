Input capacitance against conversion gain
=========================================

Failure
-------
The first transconductor (NMOS 195 um, PMOS 90 um, 4 pF pin MIMs, 3.05 mA per side) loaded
each pin with 447 to 516 fF at 8 GHz, and the whole mixer's S11 was -5.82 dB at ss_cold against
the specification's -8 dB.

Cause
-----
The kit's sg13_lv devices have 0.42 fF/um (NMOS) and 0.39 fF/um (PMOS) of gate-drain
capacitance, almost all of it overlap. With Cc into the quad the Miller gain at X is near 1, so
the gate sees Cgs + 2Cgd, about 1.67 fF/um, where the first plan counted 1.25 fF/um. Each 4 pF
pin MIM also added about 26 fF of bottom plate to the pin.

Attempts
--------
All runs are on the schematic. Current, input capacitance and S11 are the range or the worst
over the five corners.

=======================================  ==========  =========  ===============  ==========================
Transconductor per side                  mA          Cin fF     S11 dB           Gain at 6072 MHz, tt
=======================================  ==========  =========  ===============  ==========================
NMOS 108u, PMOS 50u, 3 pF, neutralized   1.44-1.89   279-308    -8.88            2.78 dB, whole mixer
NMOS 63u at 44 uA/um, PMOS 80u, 3 pF     2.29-2.79   272-296    -9.18            not run
NMOS 195u, PMOS 90u, 4 pF, neutralized   2.59-3.41   468-510    -5.41            6.58 dB, whole mixer
NMOS 195u, PMOS 90u, 4 pF                2.59-3.41   447-516    -5.82            7.92 dB, whole mixer
=======================================  ==========  =========  ===============  ==========================

The first three lines are block-deck figures with a 50 ohm quad stand-in. The last line's S11 is
the ``sparam`` bench on the whole mixer. The gain of 7 dB could not be held with under 320 fF
while the IF load was limited to about 130 ohm.

Fix
---
The gain is now taken at the IF (Khamix architecture, section "Gain budget"), so the transconductor is
sized for S11 alone. The order was:

- The PMOS is sized first, from the X headroom at ss_cold (1.08 V, -40 C). At 105 um and
  2.1 mA X sits at 0.345 V, 0.14 V over the NMOS Vdsat.
- The NMOS runs at 33 uA/um for fT, 63 um in 21 fingers of 3 um, so that one finger is the
  bias reference.
- The pin MIMs are 1.35 pF. They give 0.92 (NMOS) and 0.89 (PMOS) of the pin at the gates,
  and their bottom plates add 9 fF each to the pin.

With a full-size PMOS coupling the gate side came to 248 to 272 fF, so the PMOS coupling MIM
was not made smaller. A sweep of a scratch copy of the block (real quad, current forced by an
ideal loop, tt) showed the PMOS buying about 0.07 mS of gm_eff per fF through its MIM and a wider
NMOS only 0.03 mS per fF, so dividing the PMOS drive would have cost more gain than S11.

Results, schematic, ``signoff sim signoff/khamix.toml gm_ac`` and ``sparam`` at the five
corners:

===========  ============  =========  ===========  ============  ==========  ===========
Corner       gm_eff mS     Cin fF     X margin V   mA a side     S11 dB      gin_min mS
===========  ============  =========  ===========  ============  ==========  ===========
tt           25.3          264        0.337        2.136         -9.61       0.71
ss_cold      27.1          272        0.143        2.138         -9.28       0.62
ss_hot       23.0          258        0.155        2.136         -9.60       0.61
ss_hot_bcs   22.7          248        0.155        2.138         -10.01      0.82
ff_cold      27.6          272        0.515        2.135         -9.47       0.85
===========  ============  =========  ===========  ============  ==========  ===========

gm_eff is the RF current into the quad's source per volt at the pin at 7656 MHz, with the real
quad at balanced bias and the IF held at the common-mode reference. The X margin is X less the
NMOS Vdsat. Cin is the gate side at 8 GHz, bottom plates and gate wiring included and the
30 fF pad wire excluded. S11 and gin_min are the whole mixer from the ``sparam`` bench.

The same decks were run once outside CI at the three crossings, from copies of the
deck that signoff wrote with the corner lines edited:

=============================  =========  =========  ===========  ==========  =========
Crossing                       gm_eff mS  Cin fF     X margin V   mA a side   S11 dB
=============================  =========  =========  ===========  ==========  =========
ff, 1.08 V, 85 C, bcs          23.6       260        0.293        2.135       -9.73
ff, 1.32 V, -40 C, wcs         28.0       282        0.515        2.134       -9.04
ss, 1.08 V, -40 C, bcs         26.7       261        0.143        2.139       -9.70
=============================  =========  =========  ===========  ==========  =========

The ff crossing with wcs passives carries the most input capacitance, 282 fF. The extracted
gate wiring is not in any of these figures.

Stretch row finger by finger
----------------------------

With the quad at half current (noise figure note), ``make views VIEW_BENCHES=sparam`` reads S11
of -10.24 dB at worst (ff_cold) on the design view and -9.08 dB on Magic's finger by finger
netlist (-9.19 dB at ss_cold, -9.38 dB at tt), so s11_stretch is missed finger by finger at
every corner. The halved quad raised the swing at X and with it the Miller share of the
transconductor's Cgd, which cost about 0.6 dB on both netlists. Finger by finger the
transconductor's gates carry about 55 fF more than joined, because each single-finger instance
carries the kit's fringe whole.

Attempts, each on the joined netlist of the previous drawing with the halved quad and the
load fed at MID edited in, its transconductor devices split into single-finger instances as
Magic writes them (``sparam``, ff_cold, where the split netlist with 21 fingers reads -9.07 dB
against -9.08 dB on the real finger by finger netlist):

1. Fewer, wider fingers, 11 instead of 21 on both transconductor devices: -8.91 dB. The
   excess capacitance grows with the finger width, so it is not a fixed charge per finger.
2. More, narrower fingers, 42: -9.21 dB.
3. 42 fingers with the PMOS pin capacitors at 0.6 pF instead of 1.35 pF, which divides the
   PMOS's gate drive: -9.55 dB. On the joined netlist the smaller capacitors alone buy
   0.3 dB of S11 for 0.33 dB of noise figure at ss_hot_bcs.

None reaches -10 dB. The narrower fingers buy 0.14 dB, and the smaller capacitors the rest at
a cost in noise figure, so the drawn transconductor is unchanged and the stretch row stays
missed finger by finger, at -9.08 dB.
