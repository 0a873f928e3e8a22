Gain loss chain
===============

The conversion gain from the pins is G = (2/pi) gm Reff eta, with gm and Reff per side. We
split eta into four measured factors with the ``losses`` bench, which runs the whole mixer with
a -40 dBm RF probe and the LO running. The IF is 264 MHz there, so the RF, the LO and the IF
are all harmonics of one 3.79 ns window and every amplitude is a whole-period Fourier bin.

- Pin divider: gm-weighted RF voltage at the NMOS and PMOS gates over the pin voltage.
- Shared drain: RF current through Cc over the short-circuit current gmn vgn + gmp vgp, with
  gm from the operating point with the LO at rest.
- Quad source: RF current entering the switch channels over the current through Cc.
- Switching: IF channel current over (2/pi) times the RF channel current.

Reff is the IF voltage over the IF channel current at 264 MHz, so it already carries the IF
pole. The gap share is the part of the LO period in which both switches of a pair carry less
than 5% of the sink current.

Results
-------

Schematic netlists, run ``signoff sim signoff/khamix.toml losses --corner tt,ss_hot_bcs``.

================  =======  =========  ======  ======  =========  =====  ==========  =========  =====
Corner            RF MHz   Pin        Drain   Source  Switching  eta    Reff (ohm)  Gain (dB)  Gap
================  =======  =========  ======  ======  =========  =====  ==========  =========  =====
tt                3432     0.92       0.75    0.97    0.94       0.63   116         7.73       3.5%
tt                6072     0.93       0.69    0.92    0.99       0.59   116         7.14       8.1%
tt                7656     0.93       0.68    0.92    0.94       0.55   116         6.56       8.1%
ss_hot_bcs        3432     0.92       0.72    0.95    0.95       0.60   110         5.52       2.2%
ss_hot_bcs        6072     0.93       0.67    0.90    0.99       0.55   110         4.83       7.3%
ss_hot_bcs        7656     0.93       0.66    0.89    0.94       0.51   110         4.22       7.4%
================  =======  =========  ======  ======  =========  =====  ==========  =========  =====

gm (NMOS plus PMOS, per side) is 52.5 mS at tt and 45.0 mS at ss_hot_bcs. The gain column is
at IF 264 MHz. The ``conversion`` bench gives 0.43 to 0.72 dB more at IF 100 MHz.

What it tells us
----------------

- The shared drain is the largest loss, 0.66 to 0.75 against the plan's 0.80. Both L = 0.13 um
  devices have low output resistance at 3 mA, and X carries their drain junctions and 2Cgd.
- The pin divider, the quad source and the switching factor are at or above the plan. The
  switching factor is highest at 6072 MHz, and the slew gap stays under 9% of the period.
- eta at 7656 MHz is 0.55 at tt and 0.51 at ss_hot_bcs, against the plan's 0.64. This agrees
  with the second finding of the design review.
- At ss_hot_bcs the transconductance is 14% lower than at tt and Reff 5% lower, which together
  cost 1.8 dB. Together with eta they leave 4.8 dB at 7656 MHz and IF 100 MHz, against 7 dB.

The next step is therefore on the transconductor's bias against temperature and on the
shared drain, not on the quad. The transconductor draws 2.66 mA per side at ss_hot against
3.05 mA at tt, because its mirror holds the current fixed while the slow, hot devices need more
of it for the same gm. A bias that raises that current with temperature would recover part of
the 1.3 dB, and the X headroom at ss_hot (0.14 V above Vdsat) leaves room for about 20% more
current there.

Input capacitance
-----------------

The term plus gm AC deck (``benches/blocks/gm_ac.sp``, schematic, quad stand-in of 50 ohm and 250 fF)
gives the capacitance per side at 8 GHz from the imaginary part of the gate-side admittance,
with the termination excluded.

===========  =======  =======  ===========  ==============  =========
Corner       Cin fF   S11 dB   gm at 1 GHz  gm at 7656 MHz  mA a side
===========  =======  =======  ===========  ==============  =========
tt           487      -6.44    39.1         34.6            3.05
ss_cold      495      -6.28    38.9         33.9            2.59
ss_hot       465      -6.62    34.0         29.8            2.66
ss_hot_bcs   447      -6.94    33.1         29.5            2.66
ff_cold      516      -6.15    44.6         39.9            3.41
===========  =======  =======  ===========  ==============  =========

The gm columns are the short-circuit transconductance into the stand-in, in mS per side. The
whole mixer's ``sparam`` bench reads 494 fF at tt and S11 of -5.82 to -6.56 dB, 0.4 dB worse
than this deck because of the pad-to-core wire and the quad's real input.
