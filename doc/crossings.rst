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

Run once with ``make crossings`` on the drawn core with the quad at half current and the load
fed at MID, and with the bias block and the termination drawn. ``sparam``, ``kick``,
``conversion`` and ``if_port`` simulate the design view of the extracted core, ``gm_ac`` and
``cmfb`` build the mixer from the schematic blocks, and every bench but ``bias_op`` takes the
bias block and the termination from their extractions. ``bias_op`` is the bias block alone on
its schematic, because it reads the block's devices by name.

==========================================  ===========  ===========  ===========
Bench and figure                            ff_1v08_85c  ff_cold_wcs  ss_cold_bcs
==========================================  ===========  ===========  ===========
``gm_ac`` input capacitance at 8 GHz        281 fF       308 fF       284 fF
``gm_ac`` gm_eff at 7656 MHz                23.3 mS      28.4 mS      26.0 mS
``gm_ac`` X less the NMOS Vdsat             0.249 V      0.475 V      0.100 V
``gm_ac`` transconductor current a side     2.637 mA     2.644 mA     2.664 mA
``bias_op`` quad sink current               0.661 mA     0.661 mA     0.600 mA
``bias_op`` bias settling from a ramp       494 ns       705 ns       535 ns
``if_port`` IF pole                         468 MHz      467 MHz      465 MHz
``if_port`` net capacitance a side          1.28 pF      0.99 pF      1.23 pF
``if_port`` Z_IF at 100 and 264 MHz         256, 248     298, 308     270, 262
``if_port`` load Vsd at the ripple's low    0.259 V      0.321 V      0.258 V
``cmfb`` phase margin, worse form           84.3 deg     77.4 deg     81.7 deg
``cmfb`` loop gain                          36.9 dB      44.6 dB      42.2 dB
``sparam`` worst S11, 3.1 to 8 GHz          -10.43 dB    -10.06 dB    -10.37 dB
``kick`` decay ratio                        1.8e-8       1.4e-6       4.9e-8
``conversion`` lowest gain, IF 100 MHz      10.54 dB     13.95 dB     11.88 dB
``conversion`` worst IF flatness            -0.50 dB     +0.32 dB     -0.48 dB
==========================================  ===========  ===========  ===========

The load Vsd at the ripple's low is VDD less the IF common mode, less the common-mode ripple
at twice the LO frequency.

Every block works at the three crossings, and every figure that a row of the specification or
the project judges is met there. We keep no crossing as a row. The closest figures are the
load's Vsd at ff_1v08_85c and ss_cold_bcs (0.26 V) and the X headroom at ss_cold_bcs (0.100 V
over the NMOS Vdsat). The halved quad raised Z_IF by about 25% and lowered the IF pole from
about 510 to 465 MHz, and the input capacitance of ``gm_ac`` rose by about 30 fF with the
swing at X.

The run before the bias block and the termination were drawn, with both on their schematics
and the bias block without its power-down switches, read S11 0.13 to 0.15 dB lower (-10.56,
-10.21 and -10.50 dB) and the bias settling 5 to 18 ns shorter (483, 700 and 517 ns). The run
before the quad was halved gave 249 to 268 fF in ``gm_ac``, S11 of -10.71 dB at worst
(ff_cold_wcs) and IF poles of 508 to 519 MHz, and an earlier run at 2.14 mA, on the schematic
netlists with estimated wire loads, gave S11 of -9.04 dB at ff_cold_wcs.

Not run at the crossings: ``twotone``, ``offset``, ``power``, ``startup`` and ``bias_step``.
The bias start-up is covered by the settling of ``bias_op`` from a supply ramp.
