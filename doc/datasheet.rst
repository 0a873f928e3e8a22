Khamix datasheet
================

Khamix is a double-balanced, inductorless downconversion mixer for a multi-band OFDM
ultra-wideband receiver, on IHP SG13G2 with its 1.2 V devices only. It converts the band
centres from 3432 to 7656 MHz to an IF of up to 264 MHz with a low-side LO, and it drives a
next stage of 1 pF and 2 kohm differential directly.

- Conversion gain of 10 dB or more at every corner and band (9.19 dB finger by finger),
  12.8 dB typical at 6072 MHz
- IF flat within 1 dB from 100 to 264 MHz
- Input matched to 100 ohm differential from 3.1 to 8 GHz, S11 under -10.1 dB on the design
  view of the extracted core and under -9.0 dB on Magic's finger by finger netlist
- DSB noise figure of 10.6 dB typical and 12.4 dB at worst
- IIP3 near -2 dBm typical, input 1 dB compression near -12 dBm
- 9.3 mW from 1.2 V with the LO applied, 0.12 uA powered down, awake within 0.76 us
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
          IFP ------- IFN   <-- [load] PMOS sources, two rppd halves across, a third source at MID
                 |          <-- [nic]  cross-coupled NMOS, 0.8 pF between the sources
    [cmfb]  rhigh sense --> five-transistor OTA --> load gates
    [bias]  IREF --> mirror held at the X replica --> VBN VBQ VBT VLOB VREF
            PD --> Schmitt stage and inverter --> PDI, PDBI to every power-down switch

Each RF side drives a complementary common-source pair whose summed RF current leaves the
shared drain through Cc into one pair of the NMOS quad. The IF develops across the rppd load,
and the OTA drives the gates of its PMOS sources to hold the IF common mode at 0.72 VDD. A third
of the load current enters at MID, the middle of the two rppd halves, so that the noise of its
source stays common mode. The
cross-coupled pair cancels part of the IF capacitance, so the load can be raised while the
IF pole stays near 500 MHz. Every bias comes from the 100 uA reference through a cascode
mirror. The transconductor's reference transistor is held at the level of its shared drain,
so its current (2.65 mA a side) holds within 1% over the corners.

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
IREF    input      100 uA reference current from a source at VDD, 1 pF at most on the pin
PD      input      power-down, 1.2 V CMOS level, high = powered down; a weak pull-down holds
                   an open pin in operation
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
Reference current IREF          100 uA into IREF from a source at VDD, such as a PMOS mirror,
                                with up to 0.5 pF of wiring on the pin; it may arrive after
                                the supply
RF source                       50 ohm a side, 100 ohm differential
LO drive                        0.447 V peak EMF a side from 50 ohm, sine, the two sides
                                180 degrees apart, low side (f_LO = f_RF - f_IF); the gates
                                are not terminated
IF load                         1 pF and 2 kohm differential
Smallest IF load capacitance    0.7 pF differential, beside the 2 kohm
==============================  ===============================================================

The nic's stability is held by a differential current kick at the IF, which must decay. The
sign-off row runs it with the next stage at 70% of its capacitance, 0.7 pF, at every corner,
and the corner crossings note runs it so at its three crossings. Before the quad was halved,
it was run once at the five corners on the extracted core with its fingers joined, with no
next-stage capacitance at all, the 2 kohm kept and the LO pins at rest (``signoff sim
signoff/khamix.toml kick --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold --at cnext=1f``): from
10 to 15 ns after the kick the ring was 6e-9 to 1.3e-8 of its first peak at those corners.
But with the 2 kohm alone the nic oscillates at ff, -40 C and 1.32 V with the resistors and
capacitors at wcs once the LO runs, so the next stage must add at least 0.7 pF.

The IF port's net conductance per side, next stage included, stays positive up to 10 GHz at
every corner but ff_cold, where the nic is strongest. There it turns negative above 2.66 GHz
and reaches -0.066 mS, while the port's net capacitance stays near 2.5 pF per side (model,
frozen LO phases averaged, ``make plots``), and the kick still decays. A next stage must not add negative
conductance of its own at those frequencies.

Electrical characteristics
--------------------------

The conditions above apply, and every row of the specification is listed. Worst is the worst
over the five corners of the locked limits, with its corner, and typical is tt (1.2 V, 27 C).
The source is the extracted mixer simulated as transistors (the drawn core on its design view,
fingers joined and each gate behind its drawn poly resistance, and the drawn bias block and
termination from their own extractions), the CMFB bench's mixer built from the schematic
blocks, or the Python model, which runs its own block decks on that same netlist. Every figure
comes from the sign-off run that ``make check`` makes (``signoff run signoff/khamix.toml``),
except the finger by finger figures, which come from ``make views`` (extraction note) and
bound the design from below.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 20 10 14

   * - Parameter (row)
     - Conditions
     - Limit
     - Worst
     - Typical
     - Source
   * - Conversion gain (function_tt)
     - 6072 MHz, IF 100 MHz, tt only
     - >= 7 dB
     - 12.84 dB (tt)
     - 12.84 dB
     - extracted
   * - Conversion gain (conversion_gain)
     - 3432, 6072 and 7656 MHz, IF 100 MHz
     - >= 7 dB
     - 10.08 dB (ss_hot_bcs, 7656 MHz); finger by finger 9.19 dB
     - 12.13 dB; finger by finger 11.24 dB
     - extracted
   * - IF flatness (if_flatness)
     - gain at IF 264 less IF 100 MHz, same three bands
     - within 1 dB
     - -0.62 dB (ss_hot_bcs, 3432 MHz)
     - -0.31 dB
     - extracted
   * - IIP3 (iip3_model)
     - tones 6080 and 6120 MHz, LO 5920 MHz
     - >= -14 dBm
     - -5.34 dBm (ss_cold)
     - -2.04 dBm
     - model
   * - IIP3, transient two-tone (iip3_tt)
     - as above, -30 dBm a tone, tt only
     - >= -14 dBm
     - -2.01 dBm (tt)
     - -2.01 dBm
     - extracted
   * - Input match (s11)
     - 3.1 to 8 GHz, balanced quad bias
     - <= -8 dB
     - -10.11 dB (ff_cold); finger by finger -9.08 dB (ff_cold)
     - -10.49 dB; finger by finger -9.38 dB
     - extracted
   * - Input match, stretch (s11_stretch)
     - as above
     - <= -10 dB
     - -10.11 dB (ff_cold); finger by finger -9.08 dB (ff_cold), missed at every corner
     - -10.49 dB
     - extracted
   * - CMFB phase margin (cmfb_phase_margin)
     - both quad states, next stage floating or grounded
     - >= 55 deg
     - 77.4 deg (ff_cold)
     - 81.0 deg
     - schematic blocks
   * - IF offset (if_offset)
     - LO applied, 3 sigma of 30 mismatch samples, tt
     - within 30 mV
     - 11.39 mV (tt)
     - 11.39 mV
     - extracted
   * - DSB noise figure (nf_dsb)
     - 6072 MHz, IF 100 MHz
     - <= 14 dB
     - 12.38 dB (ss_hot_bcs)
     - 10.58 dB
     - model
   * - DSB noise figure, stretch (nf_dsb_stretch)
     - as above
     - <= 12 dB
     - 12.38 dB (ss_hot_bcs), missed there alone
     - 10.58 dB
     - model
   * - Power (power)
     - 1.2 V, LO applied, IREF included, tt only
     - <= 12 mW
     - 9.27 mW (tt)
     - 9.27 mW
     - extracted
   * - Start-up (startup)
     - supply at 90% to IF common mode and supply current within 1% of the live operating
       point, 100 uA from an ideal source present from the start; from a PMOS mirror that
       comes up with the supply, start-up takes about as long as startup_late_reference
     - <= 1000 ns
     - 476 ns (ss_cold)
     - 316 ns
     - extracted
   * - Model agreement (model_agreement)
     - model less transistors, 6072 MHz, IF 100 MHz
     - within 1 dB
     - +0.35 dB (ss_cold)
     - +0.19 dB
     - model and extracted

The project holds more characteristics under rows of its own, in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 25 20

   * - Characteristic (row)
     - Limit
     - Worst
     - Typical
   * - IIP3 of the two-tone at every corner (iip3_every_corner)
     - >= -14 dBm
     - -4.97 dBm (ss_cold)
     - -2.01 dBm
   * - Gate-side conductance, 0.1 to 20 GHz (gate_conductance)
     - >= -5 mS
     - 0.55 mS (ss_cold)
     - 0.69 mS
   * - Kick decay ratio, next stage at 70% (nic_stability)
     - <= 0.5
     - 3.8e-6 (ss_cold)
     - 1.6e-7
   * - Bias loop overshoot after a 5% IREF step, 0.5 pF on the pin (bias_loop_overshoot)
     - <= 15%
     - 9.84% (ff_cold)
     - 3.38%
   * - Start-up with the reference 1 us late from a PMOS mirror (startup_late_reference)
     - <= 1000 ns
     - 737 ns (ss_cold)
     - 420 ns
   * - IF amplitude 9.47 ns after a hop from 6600 to 7656 MHz (hop_settling)
     - within 0.1 dB
     - +0.0035 dB (ss_hot_bcs)
     - +0.0002 dB
   * - VDD current powered down, LO applied, tt (pd_current_tt)
     - <= 1 uA
     - 0.12 uA (tt)
     - 0.12 uA
   * - VDD current powered down, LO applied, every corner (pd_current)
     - <= 10 uA
     - 0.59 uA (ss_hot)
     - 0.12 uA
   * - Wake from PD falling, IF common mode within 1% and gain within 0.5 dB (wake)
     - <= 1000 ns
     - 754 ns (ss_cold)
     - 436 ns
   * - Differential LO power into the RF source, 7556 MHz, 30 mismatch samples at tt (lo_leakage)
     - <= -50 dBm
     - -69.74 dBm (sample 11)
     - -96.9 to -69.7 dBm over the samples

The model, on the same netlist and in the same run, gives these figures, which no row bounds:

====================================  ==============================  ==========
Figure                                Worst                           Typical
====================================  ==============================  ==========
Gain, nine band centres, IF 264 MHz   9.51 dB (ss_hot_bcs, 7656 MHz)  11.91 dB
Gain, 3.1 to 8 GHz sweep, IF 100 MHz  10.04 dB (ss_hot_bcs)           12.11 dB
Input 1 dB compression, 6072 MHz      -13.46 dBm (ss_cold)            -11.87 dBm
Gain at -6 dBm of LO, 6072 MHz        9.84 dB (ss_hot_bcs)            11.86 dB
Model error at 3432 and 7656 MHz      +0.36 dB (ss_cold, 3432 MHz)    +0.16 dB
Offset estimate, 3 sigma              10.26 mV (ff_cold)              9.46 mV
====================================  ==============================  ==========

Power at ff_cold (1.32 V, -40 C) is outside the row, which states 1.2 V. The model's IIP3 lies
within 0.37 dB of the transient two-tone at every corner, and the two-tone's IM3 rises with a
slope of 3.00 to 3.05 from -30 to -25 dBm a tone. The compression point lies about 10 dB under
the IIP3, as a third-order characteristic gives, and the quad side sets both.

Views of the extracted core
---------------------------

The design stands on the design view. The other views bound it: Magic's finger by finger
netlist counts each finger's fringe once more and reads more input capacitance, and the kit's
RF mode on the joined netlist puts a fixed 40 ohm on each transconductor NMOS gate, whose
scaling with the fingers is disputed (extraction note). ``make views``, worst over the five
corners, run before the bias block and the termination were drawn, with both as schematic:

======================  ==================  ==================  ==================  ==================  ===============
Figure, worst (corner)  design              joined              joined_rf           fingers             fingers_rf
======================  ==================  ==================  ==================  ==================  ===============
S11 worst (dB)          -10.24 (ff_cold)    -10.19 (ff_cold)    -10.65 (ff_cold)    -9.08 (ff_cold)     -8.90 (ff_cold)
Lowest gain (dB)        10.08 (ss_hot_bcs)  10.13 (ss_hot_bcs)  8.94 (ss_hot_bcs)   9.19 (ss_hot_bcs)   not run
Worst IF flatness (dB)  -0.62 (ss_hot_bcs)  -0.62 (ss_hot_bcs)  -0.66 (ss_hot_bcs)  -0.77 (ss_hot_bcs)  not run
Model DSB NF (dB)       12.37 (ss_hot_bcs)  12.22 (ss_hot_bcs)  12.18 (tt)          not run             not run
Model IIP3 (dBm)        -5.35 (ss_cold)     -5.39 (ss_cold)     -1.10 (tt)          not run             not run
Model gain error (dB)   +0.35 (ss_cold)     +0.33 (ss_cold)     +0.31 (tt)          not run             not run
NF at tt (dB)           10.57               10.41               12.18               not run             not run
======================  ==================  ==================  ==================  ==================  ===============

The sign-off figures above are the design view's. Finger by finger the gain keeps 2.19 dB over
its limit and S11 misses the stretch row, and in the joined RF mode the gain falls by 1.1 to
1.3 dB and the noise figure at tt rises from 10.57 to 12.18 dB (run at tt alone). Cells marked
"not run" are given with their reasons in the extraction note.

Receiver operation
------------------

The reference may come from a PMOS mirror at VDD and arrive after the supply. The bias block
puts 0.5 pF on its own pin, so that up to 0.5 pF of wiring only adds to a pole that the bias
loop is compensated for. In operation the bias asks the following pin voltage of the source.
During start-up the pin rises to VDD for about 40 ns after the reference arrives, until the
start-up follower lifts the mirror's gate, so the source must tolerate its pin at VDD.

==========  ============  ==================================================
Corner      IREF pin      Start-up with the reference 1 us after the supply
==========  ============  ==================================================
tt          0.50 V        420 ns
ss_cold     0.31 V        737 ns
ss_hot      0.35 V        664 ns
ss_hot_bcs  0.34 V        536 ns
ff_cold     0.66 V        290 ns
==========  ============  ==================================================

A band hop is phase-continuous in both the LO and the RF, with the IF at 264 MHz. From 6600 to
7656 MHz the IF amplitude over the first IF period after the 9.47 ns guard interval lies within
0.0035 dB of its settled value at every corner. The hop from 4488 to 3432 MHz read within
0.0118 dB on the circuit before the quad was halved and was not rerun. At the hot corners most
of the figure is the bench's own start-up, which runs with a time constant near 20 ns.

Over 30 mismatch samples at tt, with the LO at 7556 MHz, the differential LO power delivered
into the RF source is -69.74 dBm at worst and the common-mode power -71.59 dBm. On the circuit
before the quad was halved, 7556 MHz was the worst of 3332, 5972 and 7556 MHz in every sample.
The common-mode figure is read 10 ns after the LO starts and still rises by 1 to 2 dB over the
next 40 ns. An LNA ahead of the mixer isolates both further.

The figures above come from the sign-off run on the extracted mixer, which reads band group 3
and 7556 MHz alone.

Power-down
----------

PD high powers the mixer down. The pin drives a Schmitt stage and an inverter on the mixer's
own VDD, and their two phases drive every switch, so a slow edge, an open pin or a 1.2 V level
at VDD 1.32 V switches the whole mixer at once. In power-down VBN, VBQ, VBT and VLOB rest at
VSS, the PMOS feed gate and the load sources' gates at VDD, and the error amplifier's tail,
the start-up follower's drain and both ends of the VREF divider are cut. The LO may keep
running, because the quad's sinks are off and the switches carry no DC current.

IREF carries no current in power-down: the reference transistor is off, so the pin rises to
its source's compliance, VDD for a PMOS mirror, and sinks under 2 nA there. The reference may
stay on or be switched off, and the mixer wakes in the same time either way. An ideal current
source must not drive the pin in power-down, because nothing holds the pin's voltage.

.. list-table::
   :header-rows: 1
   :widths: 44 16 22 18

   * - Figure (row)
     - Limit
     - Worst
     - Typical
   * - VDD current powered down, LO applied (pd_current_tt at tt, pd_current)
     - <= 1 uA at tt, <= 10 uA
     - 0.59 uA (ss_hot)
     - 0.12 uA
   * - Wake, PD falling to the IF common mode within 1% and the gain within 0.5 dB (wake)
     - <= 1000 ns
     - 754 ns (ss_cold)
     - 436 ns
   * - PD threshold, rising
     -
     - 0.62 to 0.73 V
     - 0.67 V
   * - PD threshold, falling
     -
     - 0.37 to 0.48 V
     - 0.43 V
   * - PD input capacitance, powered down
     -
     - 30.9 fF (ff_cold)
     - 30.3 fF
   * - PD input current at PD = VDD, the weak pull-down
     -
     - 2.18 uA (ff_cold)
     - 1.20 uA

The thresholds come from PD edges of 2 us (``pd_slow``). The current with PD at 1.2 V and VDD
at 1.32 V is 0.16 uA at tt and 0.37 uA at ff_cold (``pd_level``), and at ff, 1.32 V, 85 C,
where no locked corner goes, 0.38 uA with the LO applied. The rows read the 80 ns from 20 ns
after the LO starts, and most of that figure is charge that the LO moves into the floating
nodes: at ss_hot on the schematic the same bench continued to 1 us read 4.5 nA from 900 ns on
(design review, finding 25). The wake is timed
from where a long power-down leaves every node. The split MIM holds VREF through a short
power-down (3.6 mV of droop after 100 us at tt, 63 mV after 1 ms at ss_hot_bcs, 41 mV after
10 us at ff, 1.32 V, 85 C), and a long one lets VREF rise to 0.99 VDD, from which it comes back
inside the wake. The figures outside the rows come from ``make pd_cases`` on the whole mixer
with all three blocks extracted.

Gain
----

.. image:: gain_vs_rf.png

Conversion gain from 3.1 to 8 GHz, IF 100 MHz. The lines are the model's sweep, the markers the
whole mixer simulated on the design view (``conversion`` bench). Made by ``make plots``.

.. image:: gain_vs_if.png

Conversion gain against IF frequency in the 6072 MHz band, model lines and transistor markers
as above. Made by ``make plots``.

.. image:: gain_vs_lo.png

Conversion gain at 6072 MHz against the available LO power of the differential source (0 dBm
is 0.447 V peak EMF a side from 50 ohm), model. The gain peaks between 0 and +1.5 dBm at every
corner but ff_cold, where it still rises at +3 dBm. Made by ``make plots``.

.. image:: compression.png

Conversion gain at 6072 MHz against the RF input power of one tone, model. The input 1 dB
compression point is -11.87 dBm at tt and -13.46 dBm at worst (ss_cold). Made by ``make
plots``.

Input match
-----------

.. image:: s11.png

Differential S11 on the design view at balanced quad bias (``sparam`` bench). Made by ``make
plots``.

Noise
-----

.. image:: nf_dsb.png

The DSB noise figure is a model estimate, because ngspice has no periodic noise analysis. The
model runs ``.noise`` at eight frozen LO phases over half a period, with the quad's gate bias
split to hold each phase. The termination and the transconductor count at the RF and image
frequencies and, at a ninth of the power, at the third LO harmonic. Every other block counts at
the IF, averaged over the phases. At tt, 6072 MHz, the load's side sources give the most noise
(3.6 times the source's own), then the transconductor with its gate resistance (3.5), the
termination (1.2) and the quad sinks (1.1). At ss_hot_bcs the load gives 6.1 and the
transconductor 5.3. Made by ``make plots``.

Layout
------

.. image:: khamix_core.png

The drawn core (``make render``): transconductor sides mirrored about the centre line, the quad
common-centroid with dummies, the three load sources interdigitated on one centroid, the nic
pair and the OTA input pair common-centroid.

.. image:: khamix_bias.png

The drawn bias block (``make render``), 118 by 155 um: an NMOS row and a PMOS row inside a
substrate ring, the decoupling and divider capacitors above and below it. The reference
transistor sits between the X replica and the feed mirror's NMOS, with dummies at the row's
ends. The PMOS feed mirror is 31 fingers of 2 um in one row, ordered so that every mirror
shares the row's centre, and the error amplifier pair and its loads are drawn ABBA between
dummies. The termination is two rppd of 10 by 1.5 um mirrored about the centre line, 24 by
7 um.

