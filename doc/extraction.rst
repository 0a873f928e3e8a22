Extracted netlist
=================

``signoff extract signoff/khamix_core.toml`` writes the drawn core as Magic extracts it, with
the wiring capacitance of every net (capacitance only). Magic writes each finger of a
multi-finger transistor as a device of its own, 295 devices for the 22 of the schematic. The
kit's MOS models are written for one instance with ng fingers. They divide the outer fringe
capacitance per width by ng, and with the junction areas given they expect the extractor to
have summed them over the fingers. A finger simulated alone therefore carries the whole fringe
once more, and a transient of the core runs about 17 times slower.

``make extract`` joins the fingers back with ``layout/merge_fingers.py``. Fingers with the same
gate, bulk, channel nets, length and finger width become one device with ng fingers, the
junction areas and perimeters on each channel net summed, and a device whose four terminals
are one net (the shorted dummies) is dropped. Every capacitor, resistor and wire capacitance
passes unchanged. ``signoff/khamix.toml`` simulates this netlist (its ``extracted`` key), and
the core configuration's row keeps Magic's netlist as written.

Both netlists carry ``pre_layout=0``, so the kit's estimate of the contact and wiring
capacitance around each device, which a schematic with ``pre_layout=1`` gets, is left to the
extraction. The joined netlist therefore reads less input capacitance than the schematic, and
Magic's finger by finger netlist about as much.

Comparison
----------

Runs of ``sparam`` at the five corners and of ``conversion`` at tt and ss_hot_bcs, with the
transconductor at 2.65 mA a side and the quad at its former 1.25 mA: the schematic with
estimated wire loads (``signoff sim --schematic``), the joined extracted netlist, and Magic's
finger by finger netlist (a copy of ``signoff/khamix.toml`` without its ``extracted`` key under
``build/``). The bias block and the termination were schematic in all three, before they were
drawn. The views below
give the figures of the present circuit.

=====================================  ===========  ===========  ==================
Figure                                 Schematic    Joined       Finger by finger
=====================================  ===========  ===========  ==================
Input capacitance at 8 GHz, tt         251 fF       206 fF       252 fF
S11 worst, tt                          -9.93 dB     -11.18 dB    -9.91 dB
S11 worst, ss_cold                     -9.68 dB     -10.95 dB    -9.67 dB
S11 worst, ss_hot                      -10.04 dB    -11.28 dB    -9.98 dB
S11 worst, ss_hot_bcs                  -10.28 dB    -11.40 dB    -10.17 dB
S11 worst, ff_cold                     -9.69 dB     -10.89 dB    -9.71 dB
Gain at 6072 MHz, tt                   12.62 dB     12.45 dB     11.74 dB
Lowest gain (7656 MHz), tt             12.20 dB     11.91 dB     11.01 dB
Lowest gain (7656 MHz), ss_hot_bcs     10.37 dB     10.03 dB     9.12 dB
Worst IF flatness, tt                  -0.34 dB     -0.33 dB     -0.56 dB
Worst IF flatness, ss_hot_bcs          -0.61 dB     -0.59 dB     -0.80 dB
=====================================  ===========  ===========  ==================

Every binding row that these benches hold is met on all three netlists. The finger by finger
netlist is the pessimistic bound, with 2.1 dB of gain and 0.2 dB of flatness left at
ss_hot_bcs. The stretch row s11_stretch (-10 dB) is met on the joined netlist alone. The
finger by finger netlist misses it at four corners and the schematic at three, by up to
0.33 dB (ss_cold). Neither netlist holds the gate resistance of the drawn devices, which the
next section adds. The other benches were not run finger by finger, because a transient of the
core takes about 270 s that way against 16 s joined.

Gate resistance
---------------

Every transistor of the core is drawn the same way. Each finger is a GatPoly stripe across
the active area, joined at one end to a poly strap that runs along the row, with one contact
cut over each finger and Metal1 over the cuts. ``layout/gate_resistance.py`` reads the drawn
GDS, finds each finger over Activ inside its device cell, follows it to the strap at either
end and counts the cuts over it. One finger then has

    R_finger = R_sq W / (3 L) + R_sq a / L + R_cut / n

where a is the narrow poly between the channel and the strap (0.10 um here) and n the cuts
over the finger. A finger fed at both ends would take W / (12 L) and its two feeds in
parallel. The fingers of a device are in parallel. R_sq (7.0 ohm/sq) and R_cut (15 ohm a cut
on GatPoly) come from the kit's typical parasitic table. The strap poly between a cut and its
finger and the Metal1 are left out, so the figures are a little low.

``python3 layout/gate_resistance.py build/layout/khamix_core.gds`` prints the table below for
the drawing at this revision. "Placed" counts the device cells in the core; the quad switches,
the nic pair and the CMFB inputs are drawn as halves, so a switch of the schematic is two
placed cells of 6 fingers, and each load bank holds the three sources.

=============  ======  ====  ======  ======  =======  ============  ==========  ===========
Cell           Placed  Type  W (um)  L (um)  Fingers  Fed at        Finger ohm  Device ohm
=============  ======  ====  ======  ======  =======  ============  ==========  ===========
gm_nmos        2       nmos  3.00    0.13    21       one end, 1    74.2        3.53
gm_pmos        2       pmos  5.00    0.13    21       one end, 1    110.1       5.24
quad_switch    8       nmos  4.00    0.13    6        one end, 1    92.2        15.36
quad_sink      2       nmos  5.00    0.26    8        one end, 1    62.6        7.82
load_source    2       pmos  5.00    0.20    48       one end, 1    76.8        1.60
nic_pair       4       nmos  5.00    0.13    5        one end, 1    110.1       22.03
nic_sink       2       nmos  5.33    0.26    3        one end, 1    65.5        21.84
cmfb_input     6       nmos  0.25    1.00    1        one end, 1    16.5        16.46
cmfb_tail      1       nmos  2.00    1.00    1        one end, 1    20.4        20.37
cmfb_load      2       pmos  1.28    0.20    1        one end, 1    33.4        33.43
quad_dummy     2       nmos  4.00    0.13    2        one end, 1    92.2        46.09
nic_dummy      2       nmos  5.00    0.13    2        one end, 1    110.1       55.06
load_dummy     4       pmos  5.00    0.20    2        one end, 1    76.8        38.42
=============  ======  ====  ======  ======  =======  ============  ==========  ===========

"Fed at" gives the contacted ends and the cuts over each finger. Of the 74.2 ohm of a
transconductor finger, 53.8 ohm is the distributed poly, 5.4 ohm the narrow poly and 15 ohm
the cut. In the joined netlist a device carries the finger resistance divided by its ng, so a
quad switch of 12 fingers takes 7.68 ohm.

The RF mode against the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m tools.gate_rf build/extracted/khamix_core_merged.spice build/extracted/khamix_core.spice
build/layout/khamix_core.gds`` writes and runs a deck (under ``build/gate_rf``) with one
transconductor NMOS and one quad switch taken from the joined netlist, each once as the joined
instance and once as Magic's fingers of it in parallel, in the default mode and with
``rfmode=1``. The drain is held at 0.6 V and the gate at 0.6 V with AC on it, at tt and 27 C,
and the deck prints the real part of the gate impedance from 2 to 8 GHz. The figures below
are at 8 GHz; they move by under 0.2 ohm over the band.

==============================  ======================  ======================  =======================
Re Zgate at 8 GHz (ohm)         gm NMOS                 quad switch             gm PMOS
                                63/0.13 um, 21 fingers  48/0.13 um, 12 fingers  105/0.13 um, 21 fingers
==============================  ======================  ======================  =======================
Joined, default mode            1.59                    2.09                    0.05
Finger by finger, default mode  1.59                    2.09                    0.05
Joined, RF mode                 42.72                   43.68                   24.34
Finger by finger, RF mode       5.67                    8.50                    4.23
Layout (table above)            3.53                    7.68                    5.24
==============================  ======================  ======================  =======================

The gm PMOS column is from the same command with ``--gate xgm_gpp``, its gate and drain at
-0.6 V. We read the table as follows:

- The default mode holds about 1 to 1.6 ohm on the NMOS, the same joined and finger by finger
  and the same with the channel off (Vgs = 0), so it scales with the fingers as a distributed
  resistance should.
- Finger by finger, the RF mode adds 4.1 ohm (gm NMOS) and 6.4 ohm (switch) to the default
  mode, within about 17% of the drawing's 3.5 and 7.7 ohm.
- Joined, the RF mode gives 42 to 43 ohm whatever the finger count. The kit's RF parameters
  carry a fixed rgo of 40 ohm a device (NMOS) and 22 ohm (PMOS), which is not divided by ng.
- The kit's RF model takes its poly from rshg (3 ohm/sq NMOS, 20 ohm/sq PMOS) and assumes
  gates contacted at both ends (ngcon = 2). The drawing is contacted at one end and the
  parasitic table gives 7 ohm/sq, so the fit is not made from our geometry, and only the sum
  above agrees.
- Magic's fingers carry more gate capacitance than the joined device in either mode (77
  against 53 fF on the gm NMOS, 116 against 65 fF on the gm PMOS in the RF mode), because the
  outer fringe is counted once a finger. Their S11 is set by that capacitance, not by the gate
  resistance.

So the design stands on the ``design`` view: the joined netlist with the drawing's gate
resistance in series with each gate as a resistor, in the default mode. The RF mode finger by
finger agrees with it on the gate resistance, and the joined RF mode, whose offset does not
shrink with the fingers, is stated beside it as the disputed case.

Views
-----

``make extract`` writes the design view beside the joined netlist, and ``make views`` writes
the two RF-mode views and runs ``sparam``, ``conversion`` and the ``model`` bench on each view
through a copy of ``signoff/khamix.toml`` under ``build/views`` whose ``extracted`` key names
the view. The figures are gathered into ``build/views/views.csv`` with the time of each
signoff call. ``VIEWS``, ``VIEW_CORNERS`` and ``VIEW_BENCHES`` narrow a run. Earlier runs stay
in the table, and the gather stops if a view's netlist has changed since its run.

==========  ==============================================  ==========  ======================
View        Netlist                                          MOS mode    Gate resistance
==========  ==============================================  ==========  ======================
design      ``build/extracted/khamix_core_design.spice``     default     layout, a resistor a device
joined      ``build/extracted/khamix_core_merged.spice``     default     model's default
joined_rf   ``build/views/khamix_core_joined_rf.spice``      rfmode=1    model's, per instance
fingers     ``build/extracted/khamix_core.spice``            default     model's default
fingers_rf  ``build/views/khamix_core_fingers_rf.spice``     rfmode=1    model's, per finger
==========  ==============================================  ==========  ======================

The design view is what ``signoff/khamix.toml`` simulates, so ``make check`` signs off on it.
The runs below were made with the quad at half current and the load fed at MID, by ``make
views`` and by the same script called for one view at a time (``python3 -m tools.views --views
VIEW --benches ...``) at the five corners. The bias block and the termination were schematic in
every view, before they were drawn.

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

- The drawn gate resistance improves S11 by 0.05 dB against the joined netlist and costs
  0.05 dB of gain and 0.15 dB of noise figure at ss_hot_bcs.
- Finger by finger, the gain keeps 2.19 dB over the specification's 7 dB, and S11 misses the
  stretch row's -10 dB at every corner (input capacitance note).
- The joined RF mode takes 1.1 to 1.3 dB of gain, so its lowest gain, 8.94 dB at ss_hot_bcs,
  keeps 1.94 dB over the limit. This is the disputed case.
- Not run: the model on the finger by finger views, and ``conversion`` on ``fingers_rf``,
  which was stopped after 22 minutes at five corners side by side to free the cores. The model
  on the joined RF mode at five corners side by side did not end within signoff's 30 minutes a
  command, so it was run at tt alone: 12.18 dB of noise figure against 10.57 dB on the design
  view, IIP3 -1.11 dBm and a gain error of +0.31 dB. The RF mode's gate resistance and charge
  terms together add 1.6 dB of noise figure there.

A ``sparam`` call at five corners took under 10 s on the joined views and about a minute on
the finger by finger views. ``conversion`` at five corners side by side, with the other views
running on the same eight cores, took 8 minutes on the joined views and about 28 minutes on
``fingers`` and ``joined_rf``.

Bias block and termination
--------------------------

The whole mixer simulates the bias block and the termination from their layouts as well. The
termination is two rppd with 4.7 fF of wiring on each pin, and ``signoff/khamix.toml`` takes
Magic's netlist of it as written. The bias block's netlist is joined like the core's and then
trimmed: ``make extract`` drops its wiring capacitors under 0.1 fF (``python3 -m layout.views
trimmed``), 72 of 247, 2.9 of its 521 fF. Finger by finger, its 31-finger feed mirror and the
other split devices made a transient of the whole mixer 1.9 times as long as with the schematic
bias (``power`` at tt, 34 against 18 s of ngspice alone). Joined, it was still 1.65 times as
long, and with the small capacitors dropped it is 1.1 times: a few attofarads on nodes that
carried none hold the step control back and move nothing at a bias node. The power at tt is
9.2743 to 9.2744 mW on all of these netlists and on the schematic.

The bias block's own bench, ``bias_op``, reads its devices' currents by name, and the
extraction renumbers them, so ``make crossings`` stopped at it once the bias block was
simulated from its layout. It now runs on the schematic netlists (``--schematic``), as
``make losses`` does, and the other benches keep the extracted bias block.

