Gain loss chain
===============

The conversion gain from the pins is G = (2/pi) gm_eff eta_q Z_IF, per side. gm_eff is the RF
current through Cc per volt at the pin, so it already carries the pin divider and the shared
drain. eta_q is the quad source factor times the switching factor, and Z_IF the IF voltage over
the IF channel current. The ``losses`` bench measures every factor on the whole mixer with a
-40 dBm RF probe and the LO running. The IF is 264 MHz there, so the RF, the LO and the IF are
all harmonics of one 3.79 ns window and every amplitude is a whole-period Fourier bin.

- Pin divider: gm-weighted RF voltage at the NMOS and PMOS gates over the pin voltage.
- Shared drain: RF current through Cc over the short-circuit current gmn vgn + gmp vgp, with
  gm from the operating point with the LO at rest.
- Quad source: RF current entering the switch channels over the current through Cc.
- Switching: IF channel current over (2/pi) times the RF channel current.

The gap share is the part of the LO period in which both switches of a pair carry less than 5%
of the sink current.

Results
-------

Revised circuit (transconductor for S11, negative-capacitance pair on the IF), schematic
netlists with estimated wire loads before the core was drawn, run ``signoff sim
signoff/khamix.toml losses --corner tt,ss_hot_bcs``. The bench reads devices by name, so
since the core was drawn it runs on the schematic alone (``make losses``, which adds
``--schematic``).

==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====
Corner      RF MHz  Pin    Drain  Source  Switching  gm_eff (mS)   eta_q  Z_IF (ohm)   Gain (dB)  Gap
==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====
tt          3432    0.89   0.82   0.92    0.96       25.1          0.89   264          11.46      1.7%
tt          6072    0.90   0.76   0.83    1.06       23.7          0.88   265          10.85      8.6%
tt          7656    0.90   0.75   0.83    1.01       23.5          0.83   265          10.37      9.0%
ss_hot_bcs  3432    0.89   0.79   0.90    0.98       22.2          0.89   244          9.70       0.2%
ss_hot_bcs  6072    0.90   0.75   0.81    1.06       21.1          0.86   245          9.00       6.9%
ss_hot_bcs  7656    0.90   0.74   0.80    1.01       21.0          0.81   245          8.50       7.5%
==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====

gm (NMOS plus PMOS at rest, per side) is 34.5 mS at tt and 31.6 mS at ss_hot_bcs. The gain
column is at IF 264 MHz, and (2/pi) gm_eff eta_q Z_IF reproduces it to 0.01 dB. The
``conversion`` bench at IF 100 MHz reads 0.2 to 0.7 dB more.

The bias now runs the transconductor at 2.65 mA a side instead of 2.14 mA (noise figure
note). ``make losses`` at that current, on the schematic netlists whose drawn blocks no longer
carry estimated wire loads:

==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====
Corner      RF MHz  Pin    Drain  Source  Switching  gm_eff (mS)   eta_q  Z_IF (ohm)   Gain (dB)  Gap
==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====
tt          3432    0.89   0.81   0.92    0.98       28.2          0.91   266          12.76      0.0%
tt          6072    0.89   0.76   0.85    1.08       26.6          0.92   267          12.33      6.6%
tt          7656    0.90   0.75   0.86    1.03       26.4          0.89   267          12.00      7.7%
ss_hot_bcs  3432    0.89   0.77   0.91    1.02       24.1          0.92   245          10.82      0.0%
ss_hot_bcs  6072    0.89   0.73   0.83    1.09       23.1          0.90   247          10.27      5.1%
ss_hot_bcs  7656    0.90   0.72   0.83    1.04       23.0          0.87   247          9.91       6.2%
==========  ======  =====  =====  ======  =========  ============  =====  ===========  =========  ====

gm is 39.2 mS at tt and 35.4 mS at ss_hot_bcs, and gm_eff is 8 to 13% higher than at
2.14 mA. These runs lack the wire loads that the first table had, so the quad's factors and
the gap of the two tables differ for that reason too. The budget comparison below is the one
made at 2.14 mA.

Against the gain budget
-----------------------

=====================  ===========  ==================  =====================
Term at 7656 MHz       Budget, tt   Measured, tt        Measured, ss_hot_bcs
=====================  ===========  ==================  =====================
gm_eff                 22 mS        23.5 mS             21.0 mS
eta_q                  0.86         0.83                0.81
Z_IF at the IF         255 ohm      265 ohm (264 MHz)   245 ohm (264 MHz)
gain                   9.7 dB       10.37 dB (264 MHz)  8.50 dB (264 MHz)
=====================  ===========  ==================  =====================

- The smaller transconductor loses less in its shared drain than the first circuit (0.75 to
  0.82 against 0.66 to 0.75), because each device now carries 2.1 mA instead of 3.05 mA and
  its ro is higher.
- The quad source factor fell from about 0.92 to 0.80 to 0.83, because the source node now
  sees less of the RF current's drive against the same switch and sink capacitance. The
  switching factor above 1 at 6072 MHz shows that the split between these two factors is not
  clean there. Their product eta_q is what the budget uses.
- Z_IF with the LO running (245 to 265 ohm) is above the AC figure of the ``if_port`` bench
  (207 to 230 ohm at 100 MHz), because that bench holds the LO at rest with both switch pairs
  half on, whose drains then load the IF more than a switching quad does.
- The transconductor current is held by the mirror at 2.13 to 2.14 mA per side at every
  corner, so the slow, hot corners lose only the devices' own gm (10% at ss_hot_bcs) and
  Reff (8%).

Input capacitance
-----------------

The term plus gm AC deck (``benches/blocks/gm_ac.sp``, the bench ``gm_ac``) drives the
transconductor with the real bias and the quad at balanced bias, and gives the capacitance per
side at 8 GHz from the imaginary part of the gate-side admittance, with the termination
excluded. Run ``signoff sim signoff/khamix.toml gm_ac sparam``, schematic with estimated
wire loads, before the core was drawn. The drawn blocks have since lost their wire loads, so
``gm_ac`` now reads 228 to 252 fF, and ``sparam`` runs on the extracted core.

===========  =======  ===================  ===============  =========  ==========
Corner       Cin fF   gm_eff 7656 MHz, mS  X less Vdsat, V  mA a side  S11 dB
===========  =======  ===================  ===============  =========  ==========
tt           264      25.3                 0.337            2.136      -9.61
ss_cold      272      27.1                 0.143            2.138      -9.28
ss_hot       258      23.0                 0.155            2.136      -9.60
ss_hot_bcs   248      22.7                 0.155            2.138      -10.01
ff_cold      272      27.6                 0.515            2.135      -9.47
===========  =======  ===================  ===============  =========  ==========

gm_eff here is into the quad's input at rest, so it reads higher than the ``losses`` figure,
which is taken with the LO running. The S11 column is the whole mixer's ``sparam`` bench, with
the 30 fF pad-to-core wire on each pin.

Quad at half current
--------------------

The quad now runs at 0.625 mA a side and a third of the load current enters at MID, to buy
noise figure (noise figure note, where each lever's share at tt and ss_hot_bcs is given). On
the model of the design view at 6072 MHz, gm_eff is 25.4 mS at tt and 22.1 mS at ss_hot_bcs,
and eta_q 0.880 and 0.854 (model note). The tables above were made on the quad at 1.25 mA.
