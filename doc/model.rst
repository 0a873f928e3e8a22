Python model
============

The model (``model/``, the command bench ``model``) predicts the conversion gain over the nine
band centres at IF 100 and 264 MHz, the gain over the RF band and against LO power, IIP3, the
input compression point, the IF offset and a DSB noise figure. Its parameters come from block
decks that it runs at the corner that signoff gives it, on the netlist under sign-off
(``$SIGNOFF_NETLIST``), so the core is its extracted design view. The whole mixer runs only in the
agreement check, which compares the prediction with the ``conversion`` bench's own rig at the
three locked centres.

Blocks
------

The core is cut at the shared drains X. ``model/netlist.py`` sorts the nets of the extracted
``khamix_core`` by name: nets that start with ``xgm_`` (and RFP, RFN, VBN) belong to the
transconductor, X is ``xgm_xp`` and ``xgm_xn``, and every other net belongs to the quad side.
Cc and the 4 fF that the extraction puts beside it go with the quad side, since they join X
to the source nodes. A capacitor between the two sides (under 1 fF in the drawn core) is kept
in both, its far end on VSS. A transistor or resistor across the cut stops the model, and so
does a missing Cc, feed or switch. The split therefore follows the net names, and a resized
device moves with its nets.

Each block is placed in a copy of the ``khamix`` top with the bias block and the wire loads,
without the elements on the other block's pins:

==================  ===================================================================
Side                Contents
==================  ===================================================================
transconductor      termination, transconductor and its feeds, bias block; X is a port
quad side           Cc, quad with its sinks and split gate feeds (VLOBP, VLOBN), load,
                    nic, CMFB, bias block, the next stage in the deck
==================  ===================================================================

Zero-volt sources measure the Cc current, the current entering each switch pair and
the switch drain current into each IF side, and every quad-side transistor has a zero-volt
source in series with its gate for the offset steps.

Decks
-----

==============  ==================================================================  ===============
Deck            Circuit and analysis                                                Gives
==============  ==================================================================  ===============
``gm_ac``       transconductor side, AC from 3.0 to 8.2 GHz in 4 MHz steps: the     Norton at X
                RF EMF with X open, then 1 A into XP and out of XN
``eta_lo*``     quad side with the LO running, fed through Cc by the Norton         eta_q, gate
                equivalent at X, -40 dBm probe at f_LO + f_LO/N (N near             amplitude,
                f_LO/250 MHz), 30 ns of settling, one probe IF period               Cc current
``lo_*``        the same at LO 5972 MHz, LO from -6 to +3 dBm in 1.5 dB steps       eta_q(P_LO)
``quad_input``  quad side at eight frozen LO phases, AC of 1 A into X through Cc,   Y_L, division,
                each band's centre +- 264 MHz                                       steering
``if_port``     quad side at the frozen phases, X terminated by the                 Z_IF, IF sweep
                transconductor side with the RF source silent, AC into the IF
``quad_tones``  quad side, two Norton tones at 6080 and 6120 MHz, LO 5920 MHz,      quad IM3
                -30, -25 and -20 dBm a tone, 30 ns then 50 ns under a Hann window
``gm_tones``    transconductor side into Y_L at 6100 MHz behind a DC block, two     transconductor
                tones at -20, -15 and -10 dBm, 10 ns then 50 ns under a Hann        IM3
                window
``quad_tone``   quad side, one Norton tone at 6072 MHz, LO 5972 MHz, -30 to -5 dBm  compression
``gm_tone``     transconductor side into Y_L at 6072 MHz, one tone, same levels     compression
``noise``       frozen whole mixer, ``.noise`` at the frozen phases                 noise figure
``offset``      quad side at the frozen phases, operating points with each          offset
                mismatch step
``whole_*``     whole mixer through the ``conversion`` rig at 3432, 6072 and 7656   agreement
                MHz, IF 100 MHz
==============  ==================================================================  ===============

The Norton equivalent is a current source at each X with the output admittance as R || C at
the tone's frequency, so the quad side's Cc is driven as the real X node drives it and the
division at X against the moving source nodes is kept. An ideal current into Cc would hide
it. The two block sides each hold a bias block, so ``if_port`` gives the transconductor side
a 100 uA reference of its own.

The transients step at 4 ps at most. The quad side's steps are bound near 4 ps by the
truncation error, and eta_q moves by 0.15% between 2 and 4 ps. The two-tones keep 2 ps,
because at 4 ps the IM3 of the -30 dBm tones reads 0.2 dB of IIP3 high.

Gain
----

G(f_RF, f_IF) = (2/pi) gm_eff(f_RF) eta_q(f_LO) Z_IF(f_IF), IF volts per RF volt at the pins.

The transconductor deck gives, per side, the X voltage V_oc with X open and the X voltage Z_out
for a test current, and the pin voltages of both runs (V_pin,oc and the reverse transfer
H_pin). With the quad's frozen-phase input admittance Y_L on each X:

- v_X = V_oc / (1 + Z_out Y_L)
- i_Cc = Y_L v_X
- v_pin = V_pin,oc - Y_L v_X H_pin
- gm_eff = abs(i_Cc / v_pin), both differential

Y_L is the time average of the frozen phases' admittances at the band's gate amplitude. eta_q
is the IF channel current over (2/pi) times the Cc current of the running deck. It is run on a
grid of LO frequencies (every band centre less 100 MHz and the ends of the sweep, 3000 and
7900 MHz) and interpolated linearly for IF 264 MHz and for the sweep. Z_IF is the inverse of
the phase-averaged IF admittance.

``gm_check_db`` compares the Cc current of the running deck at its probe frequency with the
frozen-phase prediction i_Cc from Y_L, in dB. It is about -0.6 dB at tt and ss_hot_bcs: the
running source nodes take less current than the frozen phases predict (design review, finding
9). gm_eff stays on the frozen phases, and the agreement check judges the product.

The sweep runs from 3100 to 8000 MHz in 20 MHz steps, each point with the Y_L and Z_IF of the
nearest band. The LO power is the available power of the differential LO source (50 ohm a side,
0.447 V EMF a side is 0 dBm). Each LO power gets its own running deck, and Y_L and Z_IF at the
gate amplitude that it measured.

Linearity
---------

With x the RF EMF, the transconductor gives i = a1 x + a3 x^3 into Y_L and the quad side
v = b1 i + b3 i^3. The intercepts of both, each referred to the RF input, are
A1^2 = (4/3) abs(a1/a3) from the transconductor's two-tone and A2^2 = (4/3) abs(b1/b3) / abs(a1)^2
from the quad side's, whose Norton tones carry the transconductor's gain. The cascade is

1 / A^2 = 1 / A1^2 + 1 / A2^2

with the third-order terms added in phase, which bounds the intercept from below. IIP3 is the
available power of a tone of EMF A per side.

The compression comes from one tone at the same seven levels in both blocks. The
transconductor's gain drop lowers the quad side's drive, whose own drop is read at that drive,
interpolated in log amplitude. The input 1 dB compression point is interpolated linearly in dB
between the two levels around it. A mixer whose gain does not fall by 1 dB up to -5 dBm
prints ``p1db_above_dbm`` instead, because a starved transconductor expands rather than
compresses.

Noise and offset
----------------

- The noise figure comes from ``.noise`` of the frozen whole mixer at the frozen phases, because
  ngspice has no periodic noise analysis. The termination and the transconductor count through
  Cc at f_LO +- f_IF and, at a ninth of the power, at 3 f_LO +- f_IF. Every other device counts
  at the IF, averaged over the phases. The conversion to the IF uses the block decks' eta_q and
  Z_IF. The source noise is 4kT0 times 100 ohm, and the source, LO and next-stage resistors are
  noiseless.
- The offset is the root sum of one-sigma steps of each quad-side transistor's threshold,
  length, width and mobility factor, with the kit's mismatch coefficients, each read as the
  change of the IF DC averaged over the frozen phases. The transconductor is AC-coupled and
  is left out.

Outputs
-------

======================  ====================================================================
Table                   Contents
======================  ====================================================================
``model.csv``           each band centre and IF: gm_eff, eta_q, Z_IF, gain, gate amplitude,
                        source share, gm check, noise figure
``gain_rf_sweep.csv``   gain, gm_eff, eta_q and Z_IF from 3100 to 8000 MHz
``gain_lo_power.csv``   gain against LO power at 6072 MHz
``compression.csv``     gain and each block's drop against RF input power at 6072 MHz
``norton.csv``          short-circuit current, output resistance and capacitance at X
``if_sweep.csv``        IF port from 10 MHz to 10 GHz, phase-averaged
``noise_blocks.csv``    IF output noise by block at 6072 MHz
======================  ====================================================================

``make plots`` draws the sweep, the gain against LO power and the compression at the five
corners. The model prints every figure that it printed before the block decks, and adds the
block figures, the agreement at 3432 and 7656 MHz, the sweep's extremes, the gain at each LO
power and ``p1db_in_dbm``.

Agreement and checks
--------------------

``gain_error_db`` is the model's gain at 6072 MHz, IF 100 MHz less that of the whole mixer at
the same corner, and ``gain_error_3432_db`` and ``gain_error_7656_db`` are the same at the other
locked centres. A deck that prints an ngspice error, or whose operating point needs gmin or
source stepping without success, fails the bench. The frozen and running quad decks start from
node sets of both block sides at rest, and the noise deck from those of the frozen mixer. The
model's own code has tests with stand-ins of known answer (``tests/test_model.py``).

The decks run side by side, one ngspice thread each, on every core that the process may use,
each as soon as the decks it needs have ended. Run by ``signoff sim signoff/khamix.toml model
--corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold -j 5`` on six cores, on the drawn core's design
view (extraction note), the five corners took 8.5 minutes:

========================  ==========  ==========  ==========  ==========  ==========  =====
Figure                    tt          ss_cold     ss_hot      ss_hot_bcs  ff_cold     unit
========================  ==========  ==========  ==========  ==========  ==========  =====
gain_6072_model_db        13.021      14.124      12.109      11.005      13.585      dB
gain_error_3432_db        0.162       0.364       0.127       0.206       0.264       dB
gain_error_db             0.186       0.349       0.111       0.209       0.304       dB
gain_error_7656_db        0.158       0.303       0.068       0.152       0.289       dB
gm_eff_6072_ms            25.439      26.601      22.485      22.101      28.067      mS
gm_check_db               -0.834      -0.939      -0.775      -0.781      -0.883      dB
eta_q_6072                0.8802      0.8856      0.8370      0.8541      0.9148
iip3_transconductor_dbm   11.301      4.894       6.340       7.095       14.122      dBm
iip3_quad_dbm             -1.838      -4.915      -2.900      -0.421      -1.509      dBm
iip3_dbm                  -2.044      -5.347      -3.389      -1.129      -1.626      dBm
p1db_in_dbm               -11.870     -13.458     -12.286     -10.772     -11.692     dBm
gain_lo_m6p0dbm_db        11.858      13.283      11.094      9.842       12.463      dB
gain_lo_p1p5dbm_db        13.134      13.940      11.894      11.021      13.748      dB
gain_lo_p3p0dbm_db        12.985      12.731      10.726      10.538      13.840      dB
gain_sweep_min_db         12.112      13.233      11.109      10.044      12.791      dB
gain_sweep_max_db         13.961      15.060      13.233      12.063      14.350      dB
nf_dsb_db                 10.573      9.135       11.569      12.372      9.617       dB
========================  ==========  ==========  ==========  ==========  ==========  =====

The quad side sets the intercept, and at ss_cold its own IIP3 of -4.9 dBm gives the worst
figure. The model predicts 0.07 to 0.36 dB more gain than the whole mixer at the three
centres. The gain peaks between 0 and +1.5 dBm of LO at every corner but ff_cold, where it
still rises at +3 dBm. Under the planted fault of the bias reference
(``tests/faults/bias_reference_width.patch``, tt, run on the previous drawing) the model ran
through and printed a noise figure of 25.4 dB and ``p1db_above_dbm``.

The model reads no layout and no schematic of the core, so a change to the drawn core reaches
it through ``make extract``.
