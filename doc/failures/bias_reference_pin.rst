Bias loop with capacitance on the reference pin
===============================================

Failure
-------
With 0.5 pF on the IREF pin, as a reference mirror and its wiring present it, the
``bias_step`` bench read 39.1% of VBN overshoot at tt and 55.0% at ff_cold, against the 15% of
the project row ``bias_loop_overshoot``. The bench had used an ideal reference with no pin
capacitance, and read 8.3% at ff_cold.

Cause
-----
IREF enters the drain of xmn0 at DREF, a node of high impedance that the error amplifier holds
at the X replica. The pin capacitance makes DREF a second integrator inside the loop, next to
VBN and its 2 pF, and the DREF pole falls from several hundred MHz to about 16 MHz, under the
loop's crossover. A loop-gain run of the bias block with the transconductor and quad as loads
(voltage and current probes at the error amplifier's output, in a scratch deck that the
repository does not keep) gave 29.9 deg of phase margin at tt and 21.2 deg at ff_cold with the
pin capacitance, against 73.1 and 53.3 deg without it.

Attempts
--------
Each figure is the ``bias_step`` overshoot with 0.5 pF on the pin (``signoff sim``, extracted
core, bias as schematic).

#. A Miller capacitor from VBN to DREF, 1 pF: 15.2% at ff_cold. At 2 pF, 12.9% at ff_cold and
   6.7% at tt. The loop-gain run gave 63.5 deg at ff_cold, but the capacitor also carries the
   reference step straight into VBN, which the overshoot shows.
#. A resistor in series with the VBN decoupling, so that it makes a zero near the crossover.
   With the pin capacitance alone the margin rose to 65 to 88 deg, but with no capacitance on
   the pin the loop crossed at 650 to 830 MHz with 29 to 44 deg, because VBN lost its
   decoupling at high frequency.
#. That resistor with 0.5 pF of MIM on the pin inside the bias block, so that the pin's pole is
   set by the block and the reference's wiring only adds to it. At 4, 6, 9 and 12 kohm the
   overshoot at ff_cold read 15.9%, 10.6%, 7.6% and 6.5%. The loop-gain run at 9 kohm gave
   60.3 deg at ff_cold with 0.5 pF outside and 61.2 deg with none.

Fix
---
xcin (0.5 pF) sits on the IREF pin and xrzn (9 kohm rppd) in series with xcbn. The
``bias_step`` bench, with 0.5 pF on the pin, reads 2.27% at tt, 0.0014% at ss_cold, 0.0009% at
ss_hot, 2.09% at ss_hot_bcs and 7.56% at ff_cold. The IREF pin now carries 1 pF with the
reference's wiring, which the late-reference start-up bench holds.
