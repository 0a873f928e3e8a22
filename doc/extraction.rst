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

Runs of ``sparam`` and ``conversion`` at tt and ss_hot_bcs: the schematic with estimated wire
loads, the joined extracted netlist, and Magic's finger by finger netlist (a copy of
``signoff/khamix.toml`` without its ``extracted`` key under ``build/``).

=====================================  ===========  ===========  ==================
Figure                                 Schematic    Joined       Finger by finger
=====================================  ===========  ===========  ==================
Input capacitance at 8 GHz, tt         264 fF       200 fF       245 fF
S11 worst, tt                          -9.61 dB     -11.38 dB    -10.10 dB
S11 worst, ss_hot_bcs                  -10.01 dB    -11.58 dB    -10.35 dB
Gain at 6072 MHz, tt                   11.19 dB     11.48 dB     10.76 dB
Lowest gain, tt                        10.61 dB     10.93 dB     10.02 dB
Lowest gain, ss_hot_bcs                8.98 dB      9.21 dB      8.28 dB
Worst IF flatness, tt                  -0.44 dB     -0.35 dB     -0.58 dB
Worst IF flatness, ss_hot_bcs          -0.68 dB     -0.61 dB     -0.82 dB
=====================================  ===========  ===========  ==================

Every row of the specification that these benches hold is met on all three netlists at both
corners. The finger by finger netlist is the pessimistic bound, with 1.3 dB of gain and 0.18 dB
of flatness left at ss_hot_bcs. The other benches were not run finger by finger, because a
transient of the core takes about 270 s that way against 16 s joined.
