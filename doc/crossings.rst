Corner crossings
================

CI runs the five corners of the locked limits. The ranges of the specification also allow
three crossings that none of those corners covers, and each is run by hand with ``make
crossings`` (``benches/crossings.sh``). The first crossing is ``signoff sim`` at ff_cold with
the supply and temperature set. The kit's passive corners are no signoff parameter, so the
other two rerun the deck that signoff wrote for ff_cold or ss_cold with its resistor and
capacitor corner lines swapped.

==============  =======  ======  =====  ========
Crossing        Process  VDD     Temp   Passives
==============  =======  ======  =====  ========
ff_1v08_85c     ff       1.08 V  85 C   bcs
ff_cold_wcs     ff       1.32 V  -40 C  wcs
ss_cold_bcs     ss       1.08 V  -40 C  bcs
==============  =======  ======  =====  ========

Results
-------

Run with the transconductor at 2.65 mA a side. ``sparam``, ``kick``, ``conversion`` and
``if_port`` simulate the extracted core, ``gm_ac`` and ``cmfb`` build the mixer from the
schematic blocks, and ``bias_op`` is the bias block alone.

==========================================  ===========  ===========  ===========
Bench and figure                            ff_1v08_85c  ff_cold_wcs  ss_cold_bcs
==========================================  ===========  ===========  ===========
``gm_ac`` input capacitance at 8 GHz        249 fF       268 fF       250 fF
``gm_ac`` gm_eff at 7656 MHz                27.6 mS      33.1 mS      30.6 mS
``gm_ac`` X less the NMOS Vdsat             0.249 V      0.475 V      0.100 V
``gm_ac`` transconductor current a side     2.637 mA     2.643 mA     2.664 mA
``bias_op`` quad sink current               1.322 mA     1.322 mA     1.199 mA
``bias_op`` bias settling from a ramp       497 ns       715 ns       533 ns
``if_port`` IF pole                         519 MHz      513 MHz      508 MHz
``if_port`` net capacitance a side          1.47 pF      1.17 pF      1.42 pF
``if_port`` Z_IF at 100 and 264 MHz         197, 193     228, 235     210, 206
``if_port`` load Vsd at the ripple's low    0.259 V      0.321 V      0.257 V
``cmfb`` phase margin, worse form           85.1 deg     81.9 deg     84.4 deg
``cmfb`` loop gain                          41.9 dB      47.7 dB      45.4 dB
``sparam`` worst S11, 3.1 to 8 GHz          -11.14 dB    -10.71 dB    -11.11 dB
``kick`` decay ratio                        7.0e-9       1.1e-7       1.1e-8
``conversion`` lowest gain, IF 100 MHz      10.35 dB     13.54 dB     11.70 dB
``conversion`` worst IF flatness            -0.48 dB     +0.18 dB     -0.46 dB
==========================================  ===========  ===========  ===========

The load Vsd at the ripple's low is VDD less the IF common mode, less the common-mode ripple
at twice the LO frequency. The load sources' Vdsat is about 0.19 V at the hot corners.

Every block works at the three crossings, and every figure that a row of the specification or
the project judges is met there. We keep no crossing as a row. The closest figures are the
load's Vsd at ff_1v08_85c (0.259 V, the hottest corner with the lowest supply) and the X
headroom at ss_cold_bcs (0.100 V over the NMOS Vdsat).

An earlier run at 2.14 mA, on the schematic netlists with estimated wire loads, gave the same
picture, with S11 at -9.04 dB at ff_cold_wcs and 0.143 V of X headroom at ss_cold_bcs.

Not run at the crossings: ``twotone``, ``offset``, ``power``, ``startup`` and ``bias_step``.
The bias start-up is covered by the settling of ``bias_op`` from a supply ramp.
