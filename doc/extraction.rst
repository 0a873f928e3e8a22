Extracted netlist
=================

``signoff extract signoff/khamix_core.toml`` writes the drawn core as Magic extracts it, with
the wiring capacitance of every net (capacitance only). Magic writes each finger of a
multi-finger transistor as a device of its own, 423 devices for the 21 of the schematic. The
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
transconductor at 2.65 mA a side: the schematic with estimated wire loads (``signoff sim
--schematic``), the joined extracted netlist, and Magic's finger by finger netlist (a copy of
``signoff/khamix.toml`` without its ``extracted`` key under ``build/``). The bias block and the
termination are schematic in all three.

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
0.33 dB (ss_cold). Which view the design stands on is not settled here, because the kit's RF
mode adds gate resistance that neither view holds. The other benches were not run finger by
finger, because a transient of the core takes about 270 s that way against 16 s joined.
