Bias mirror errors
==================

Failures and fixes found while the bias block was brought up in its own deck
(``benches/blocks/bias_op.sp``):

- A sink replica with a 2.5 um finger ran the quad sinks 20% high at tt, because a 2.5 um
  finger carries 14% less current than a 5 um finger at the same Vgs. The replica is now one
  full 5 um finger at 78 uA.
- Without a cascode, the NMOS that feeds the PMOS mirror had its drain follow VDD, and the quad
  sinks moved from 1.17 to 1.51 mA over the corners. It now sits at 0.3 V under a cascode, with
  the ratios set for the 0.81 of the diode's density that it carries there.
- The transconductor mirrors a diode at 0.57 to 0.65 V of drain while its own drain is X, 0.30
  to 0.48 V, so it draws 3.05 mA per side at tt against 3.25 mA. This is not fixed. Power is
  10.95 mW at tt with it.
