Python model
============

The model (``model/``, the command bench ``model``) predicts the conversion gain over the nine
band centres at IF 100 and 264 MHz, IIP3, the IF offset and a DSB noise figure from block
decks that it runs at the corner that signoff gives it. It simulates the netlist under sign-off
(``$SIGNOFF_NETLIST``), so the core is its extracted netlist, and it checks itself against the
whole mixer at 6072 MHz.

Circuit variant
---------------

The decks use a copy of the extracted ``khamix_core`` in which nothing is removed. Its quad gate
feeds get ports of their own (VLOBP, VLOBN), so a deck can hold the LO at any phase. Zero-volt
sources measure the RF current through each Cc, the current entering each switch pair and the
switch drain current into each IF side. Every transistor gets a zero-volt source in series with
its gate for the offset steps. ``model/netlist.py`` finds these places by the labelled nets of
the drawn core and stops when one of them is missing.

Gain
----

G(f_RF, f_IF) = (2/pi) gm_eff(f_RF) eta_q(f_LO) Z_IF(f_IF), IF volts per RF volt at the pins.

==========  ===============================================================================
Factor      Deck
==========  ===============================================================================
gm_eff      AC at f_RF at eight frozen LO phases over half a period, RF current through Cc
            per pin volt, averaged over the phases
eta_q       periodic transient at f_LO with a -40 dBm RF probe and the IF loaded, the IF
            channel current over (2/pi) times the Cc current, after 30 ns of settling
Z_IF        AC of the IF port at the same frozen phases with the next stage connected, the
            inverse of the phase-averaged admittance
==========  ===============================================================================

The frozen phases sample the LO at its gate amplitude, which the transient measures. The probe
IF of the transient is f_LO/N near 250 MHz, so that its window holds whole periods of every
tone. The model also prints a quasi-static eta_q from the frozen phases, and the division of
the Cc current into the switches at the balanced and the fully switched phase.

Linearity, offset and noise
---------------------------

- IIP3 comes from the whole mixer with the LO running, the CMFB closed and the IF loaded, at
  -30, -25 and -20 dBm a tone. Each record is two 25 ns common periods after 30 ns of settling,
  read through a Hann window, and a1 and a3 are fitted over the three levels. The ``twotone``
  bench reads one rectangular 25 ns period at -30 dBm after 150 ns of settling and agrees
  with the model within 0.3 dB at every corner (design review, finding 22).
- The offset is the root sum of one-sigma steps of each transistor's threshold, length, width
  and mobility factor, with the kit's mismatch coefficients, each read as the change of the IF
  DC averaged over the frozen phases.
- The noise figure comes from ``.noise`` at the frozen phases, because ngspice has no periodic
  noise analysis. The termination and the transconductor count through Cc at f_LO +- f_IF and,
  at a ninth of the power, at 3 f_LO +- f_IF. Every other device counts at the IF, averaged over
  the phases, which for white sources carries all their converted images. The source noise is
  4kT0 times 100 ohm, and the source, LO and next-stage resistors are noiseless in these decks.

Agreement and checks
--------------------

``gain_error_db`` is the model's gain at 6072 MHz, IF 100 MHz less that of the whole mixer at
the same corner, which the model simulates through the ``conversion`` bench's own rig narrowed
to that pair, on the extracted core. A deck that prints an ngspice error, or
whose operating point needs gmin or source stepping, fails the bench. Every frozen deck starts
from node sets of the balanced operating point, which the ss_cold corner needs. The model's
own code has tests with stand-ins of known answer (``tests/test_model.py``).

The decks of one corner run side by side, one ngspice thread each, on every core that the
process may use. The two-tones, the whole mixer and the 18 periodic transients go first, and the
frozen and offset decks follow, since they need the gate amplitudes of the transients. At tt on
the 8 idle cores of the build machine (``signoff sim signoff/khamix.toml model --corner tt``)
a corner took 91 s, against 359 s with the decks one after another, and printed the same
figures to the last digit. The model reads no layout and no schematic of the core, so a change
to the drawn core reaches it through ``make extract``.
