Khamix datasheet
================

Khamix is a double-balanced, inductorless downconversion mixer for a multi-band OFDM
ultra-wideband receiver, on IHP SG13G2 with its 1.2 V devices only. It converts the band
centres from 3432 to 7656 MHz to an IF of up to 264 MHz with a low-side LO, and it drives a
next stage of 1 pF and 2 kohm differential directly.

- Conversion gain of 9 dB or more at every corner and band, 11.5 dB typical at 6072 MHz
- IF flat within 1 dB from 100 to 264 MHz
- Input matched to 100 ohm differential, S11 under -8 dB from 3.1 to 8 GHz
- IIP3 of 0 dBm typical
- 11 mW from 1.2 V with the LO applied
- No inductors: the core is 323 by 153 um

Block diagram
-------------

::

      RFP   RFN                                        LOP   LON
       |     |                                          |     |
    [term]  rppd to VSS                           2 pF MIMs, rhigh feeds from VLOB
       |     |   1.35 pF MIMs                           |     |
    [gm]    NMOS and PMOS share one current per side    |     |
       |     |   Cc, 3.5 pF                             |     |
    [quad]  SP, SN with their own sinks  <-- switches --+-----+
               \   /
          IFP ------- IFN   <-- [load] PMOS sources, two rppd halves across
                 |          <-- [nic]  cross-coupled NMOS, 0.8 pF between the sources
    [cmfb]  rhigh sense --> five-transistor OTA --> load gates
    [bias]  IREF --> mirror held at the X replica --> VBN VBQ VBT VLOB VREF

Each RF side drives a complementary common-source pair whose summed RF current leaves the
shared drain through Cc into one pair of the NMOS quad. The IF develops across the rppd load,
whose PMOS sources are held at the IF common mode of 0.72 VDD by the OTA. The cross-coupled
pair cancels part of the IF capacitance, so the load can be raised while the IF pole stays near
500 MHz. Every bias comes from the 100 uA reference through a cascode mirror. The
transconductor's reference transistor is held at the level of its shared drain, so its
current (2.65 mA a side) holds within 1% over the corners.

Pins
----

======  =========  ==============================================================
Pin     Type       Function
======  =========  ==============================================================
RFP     input      RF, positive side, terminated to VSS on chip
RFN     input      RF, negative side
LOP     input      LO, positive side, capacitively coupled to the switch gates
LON     input      LO, negative side
IFP     output     IF, positive side, common mode 0.72 VDD
IFN     output     IF, negative side
IREF    input      100 uA reference current from VDD
VDD     supply     1.2 V
VSS     ground
======  =========  ==============================================================

Operating conditions
--------------------

The figures below assume these conditions.

==============================  ===============================================================
Condition                       Value
==============================  ===============================================================
Supply VDD                      1.08 to 1.32 V, 1.2 V typical
Temperature                     -40 to 85 C
Reference current IREF          100 uA into IREF from a source at VDD
RF source                       50 ohm a side, 100 ohm differential
LO drive                        0.447 V peak EMF a side from 50 ohm, sine, the two sides
                                180 degrees apart, low side (f_LO = f_RF - f_IF); the gates
                                are not terminated
IF load                         1 pF and 2 kohm differential
Smallest IF load capacitance    0.7 pF differential, or 1.4 pF from each side to ground
==============================  ===============================================================

The nic is checked for stability with the next stage at 70% of its capacitance. A differential
current kick at the IF decays at every corner and at the three crossings of fast devices, low
supply, heat and passive corners (``kick``). A next stage with less capacitance than that is
not covered. The IF port's net conductance per side, next stage included, turns negative above
about XXX GHz and reaches XXX mS (model, tt, frozen LO phases averaged). A next stage that
adds no conductance of its own at those frequencies keeps the port stable, because the net
capacitance stays positive there.

Electrical characteristics
--------------------------

The conditions above apply, and every row of the specification is listed. Worst is the worst
over the five corners of the locked limits, with its corner. Typical is tt (1.2 V, 27 C). The
source says whether the figure is a transistor simulation of the extracted core (the drawn
core's extracted netlist with the bias block and termination as schematic) or the Python
model, which runs its own block decks on that same netlist. Every figure comes from one run,
XXX.

XXX TABLE

Gain
----

.. image:: gain_vs_rf.png

Conversion gain at the nine band centres, IF 100 MHz. The lines are the model, the markers the
whole mixer simulated on the extracted core (``conversion`` bench). Made by ``make plots``.

.. image:: gain_vs_if.png

Conversion gain against IF frequency in the 6072 MHz band, model lines and transistor markers
as above. Made by ``make plots``.

Input match
-----------

.. image:: s11.png

Differential S11 on the extracted core at balanced quad bias (``sparam`` bench). Made by
``make plots``.

Noise
-----

.. image:: nf_dsb.png

The DSB noise figure is a model estimate, because ngspice has no periodic noise analysis. The
model runs ``.noise`` at eight frozen LO phases over half a period, with the quad's gate bias
split to hold each phase. The termination and the transconductor count at the RF and image
frequencies and, at a ninth of the power, at the third LO harmonic. Every other block counts at
the IF, averaged over the phases. At tt, 6072 MHz, the load's PMOS sources give the most noise
(XXX times the source's own), then the transconductor (XXX) and the quad sinks (XXX). Made by
``make plots``.

Layout
------

.. image:: khamix_core.png

The drawn core (``make render``): transconductor sides mirrored about the centre line, the quad
common-centroid with dummies, the load sources interdigitated, the nic pair and the OTA input
pair common-centroid.
