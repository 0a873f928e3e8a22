Bias mirror errors
==================

The transconductor NMOS mirrors a reference finger (xmn0, 3 um, one of its 21 fingers) whose
drain is held at the level of the shared drain X by an error amplifier. A replica stack (one
PMOS and one NMOS finger of the transconductor) makes XR, and a PMOS pair drives VBN until the
drain of xmn0 sits at XR. The figures below are schematic runs of ``benches/blocks/bias_op.sp``
(bias block, transconductor, quad with the IF held at the common-mode reference).

Failures and fixes found while the bias block was brought up:

- A sink replica with a 2.5 um finger ran the quad sinks 20% high at tt, because a 2.5 um
  finger carries 14% less current than a 5 um finger at the same Vgs. The replica is now one
  full 5 um finger at 78 uA.
- Without a cascode, the NMOS that feeds the PMOS mirror had its drain follow VDD, and the quad
  sinks moved from 1.17 to 1.51 mA over the corners. It now has a cascode.
- The transconductor mirrored a diode at 0.57 to 0.65 V of drain while its own drain is X, 0.30
  to 0.48 V, so it drew 3.05 mA per side at tt against 3.25 mA and 2.66 mA at the hot corners.
  A cascode on the reference diode cannot fix this, because X ranges from 0.34 V (ss_cold) to
  0.71 V (ff_cold) and rises above VBN at ff_cold. The reference drain is now set by the error
  amplifier, and the transconductor draws 2.134 to 2.139 mA per side over the five corners.
- The first error amplifier never started. With VBN at 0 the replica leaves XR near VDD, both
  pair devices are off, and the operating point settled with VBN at 0 and DREF pushed up by
  IREF. A small NMOS (xsu0) from VDD with its gate on DREF now lifts VBN until the loop takes
  over. It carries under 0.1 nA in operation.
- With xmn0 moved to the X level, the PMOS-mirror feed (xmn1, drain held at 0.3 V under a
  VLOB cascode) moved from 31.9 to 38.5 uA over the corners, and the quad sinks from 1.07 to
  1.23 mA. The feed cascode now takes its gate from VG, one NMOS Vgs over XR in the replica
  stack, so xmn1 works at nearly the drain voltage of xmn0.
- The replica PMOS works with its drain at VG, so XR sits 42 to 50 mV under X and the
  transconductor current is 2% over the 21:1 ratio (2.136 mA at tt against 2.1 mA). The offset
  is the same at every corner, so it was kept.

Results
-------
Schematic, ``signoff sim signoff/khamix.toml bias_op`` at the five corners, and copies of that
deck at the three crossings run once outside CI.

=============================  ===========  ===========  ============  ===========  ==========
Corner                         mA a side    quad sink    feed uA       VBN V        settle ns
=============================  ===========  ===========  ============  ===========  ==========
tt                             2.136        1.264        38.4          0.645        617
ss_cold                        2.138        1.188        37.2          0.738        733
ss_hot                         2.136        1.221        37.7          0.689        708
ss_hot_bcs                     2.138        1.227        37.8          0.689        519
ff_cold                        2.135        1.308        39.2          0.612        509
ff, 1.08 V, 85 C, bcs          2.135        1.304        39.2          0.562        498
ff, 1.32 V, -40 C, wcs         2.134        1.305        39.2          0.612        717
ss, 1.08 V, -40 C, bcs         2.139        1.190        37.2          0.739        536
=============================  ===========  ===========  ============  ===========  ==========

The quad sink is in mA, with the real quad drain (0.20 to 0.28 V). The first circuit's sinks
ranged from 1.17 to 1.30 mA in the older stand-in deck. The settling time is for this deck
alone, from a 100 ns supply ramp, with VLOB the slowest node. The whole mixer's ``startup``
bench is the one that the limit judges.
