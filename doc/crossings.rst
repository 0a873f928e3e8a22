Corner crossings
================

CI runs the five corners of the locked limits. The ranges of the specification also allow
three crossings that none of those corners covers, and each was run once by hand with
``make crossings`` (``benches/crossings.sh``) on the revised circuit, schematic netlists with
estimated wire loads. The first crossing is ``signoff sim`` at ff_cold with the supply and
temperature set. The kit's passive corners are no signoff parameter, so the other two rerun the
deck that signoff wrote for ff_cold or ss_cold with its resistor and capacitor corner lines
swapped.

==============  =======  ======  =====  ========
Crossing        Process  VDD     Temp   Passives
==============  =======  ======  =====  ========
ff_1v08_85c     ff       1.08 V  85 C   bcs
ff_cold_wcs     ff       1.32 V  -40 C  wcs
ss_cold_bcs     ss       1.08 V  -40 C  bcs
==============  =======  ======  =====  ========

Results
-------

==========================================  ===========  ===========  ===========
Bench and figure                            ff_1v08_85c  ff_cold_wcs  ss_cold_bcs
==========================================  ===========  ===========  ===========
``gm_ac`` input capacitance at 8 GHz        260 fF       282 fF       261 fF
``gm_ac`` gm_eff at 7656 MHz                23.6 mS      28.0 mS      26.7 mS
``gm_ac`` X less the NMOS Vdsat             0.293 V      0.515 V      0.143 V
``gm_ac`` transconductor current a side     2.135 mA     2.134 mA     2.139 mA
``bias_op`` quad sink current               1.304 mA     1.305 mA     1.190 mA
``bias_op`` bias settling from a ramp       498 ns       717 ns       536 ns
``if_port`` IF pole                         508 MHz      500 MHz      500 MHz
``if_port`` net capacitance a side          1.51 pF      1.22 pF      1.45 pF
``if_port`` Z_IF at 100 and 264 MHz         198, 193     228, 233     210, 205
``if_port`` load headroom left              0.061 V      0.171 V      0.113 V
``cmfb`` phase margin, worse form           85.0 deg     81.8 deg     84.3 deg
``cmfb`` loop gain                          42.0 dB      47.7 dB      45.4 dB
``sparam`` worst S11, 3.1 to 8 GHz          -9.73 dB     -9.04 dB     -9.70 dB
``kick`` decay ratio                        5.4e-10      6.9e-8       2.2e-9
``conversion`` lowest gain, IF 100 MHz      9.09 dB      12.12 dB     10.60 dB
``conversion`` worst IF flatness            -0.57 dB     +0.08 dB     -0.54 dB
==========================================  ===========  ===========  ===========

The load headroom is VDD less the IF common mode, less the common-mode ripple at twice the LO
frequency, less the Vdsat of the load sources.

Every block works at the three crossings, and every figure that a row of the specification or
the project judges is met there. We keep no crossing as a row. The closest figures are the
load headroom at ff_1v08_85c (0.061 V, the hottest corner with the lowest supply) and the
input capacitance at ff_cold_wcs (282 fF against about 280 fF planned, where S11 is still
-9.04 dB).

Not run at the crossings: ``twotone``, ``offset``, ``power``, ``startup`` and ``bias_step``.
The bias start-up is covered by the settling of ``bias_op`` from a supply ramp.
