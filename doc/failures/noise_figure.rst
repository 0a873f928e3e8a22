Noise figure at ss_hot_bcs
==========================

The first run of the model at the five corners (extracted core, transconductor at 2.14 mA a
side) gave a DSB noise figure of 14.17 dB at ss_hot_bcs, 6072 MHz, against the specification's
14 dB. The other corners read 10.78 to 13.39 dB.

Cause
-----

The model's noise by block at tt, 6072 MHz, as a multiple of the source's own output noise in
the RF and image bands (``noise_blocks.csv`` of that run):

==========================  ========
Block                       Multiple
==========================  ========
Load PMOS sources           8.1
Transconductor              3.7
Quad sinks                  2.3
Termination                 1.2
nic                         0.6
Quad switches               0.4
==========================  ========

The PMOS sources carry the whole quad current, 1.25 mA a side, and their drain noise reaches
the IF without conversion. Their share against the signal falls only with more RF current
into the quad, so the lever is gm_eff, not the load.

Attempts
--------

All three were run with ``signoff sim signoff/khamix.toml model --corner ss_hot_bcs`` on the
extracted core.

1. Reference transistor ``xmn0`` of the bias block at 2.5 um instead of 3 um. Every current
   from VBN rose by 20%, the quad sinks and the load sources with the transconductor. The noise
   figure fell to 13.88 dB, but power at tt rose to 11.82 mW against the 12 mW limit.
2. As 1, with the feed transistor ``xmn1`` scaled to 1.14 um so that the sinks, the LO bias and
   the OTA tail keep their currents. Only the transconductor rises, to 2.65 mA a side. The
   noise figure is 13.57 dB at ss_hot_bcs and power 10.97 mW at tt. This is kept. The bias
   block is schematic, so the drawn core did not change.
3. Load sources at the minimum length of 0.13 um (tried on top of attempt 1 while choosing a
   planted fault, layout patched and extracted): 13.87 dB against 13.88 dB, with 0.8 dB less
   gain. The load's noise current and its share of the signal both move with Reff, so the
   length is no noise lever.

The X headroom at ss_cold falls from 0.143 V to 0.100 V over the NMOS Vdsat with attempt 2
(``gm_ac``).
