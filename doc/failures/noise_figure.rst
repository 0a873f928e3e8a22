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

Stretch row on the design view
------------------------------

With the transconductor at 2.65 mA the noise figure still read 13.51 dB at ss_hot_bcs and
12.72 dB at ss_hot, against the stretch row's 12 dB, and the binding row kept 0.49 dB. At
ss_hot_bcs the load's PMOS sources gave 10.4 times the source's own noise, the transconductor
5.0, the quad sinks 3.0 and the termination 1.6. The sources carry the quad's and the nic's
current, 1.5 mA a side, at 3.75 uA/um, which is moderate inversion. Their drain noise then
follows the current, not W/L, because gm/Id is set by the inversion level and the headroom
(0.30 V at ss_cold) allows no higher overdrive.

Levers
~~~~~~

Model bench (``signoff sim signoff/khamix.toml model``), DSB noise figure at 6072 MHz. The
first row is the signed-off run. A and B alone were run on the joined netlist of the previous
drawing with the device sizes edited in the netlist and in the schematic, so their wiring
capacitance is that of the old drawing. The last row is the drawn core on its design view
(extraction note), with the block-bench model.

======================================================  ========  ==========  ===============
Circuit                                                 tt        ss_hot_bcs  S11 worst
======================================================  ========  ==========  ===============
Signed off: quad 1.25 mA a side, load sources 400 um    11.68 dB  13.51 dB    -10.89 dB
A: quad at half current and width, sources 240 um       11.10 dB  12.97 dB    -10.30 dB
B: quad as signed off, 0.29 mA a side fed at MID        11.37 dB  13.18 dB    not run
A and B, drawn (sources 160 um a side, 160 um at MID)   10.57 dB  12.37 dB    -10.24 dB
======================================================  ========  ==========  ===============

- A halves the current that the side sources and the sinks carry. It costs the source division
  (0.87 to 0.81 at ss_hot_bcs) and S11, because the quad's higher input impedance raises the
  swing at X and with it the Miller share of the transconductor's Cgd. The quad's RF current
  against half its DC current also costs IIP3: the whole-mixer two-tone at tt reads -2.02 dBm
  against +0.48 dBm.
- B feeds part of the current at MID, the virtual ground of the differential load, through
  the two rppd halves. Its noise is common mode, so only the side sources' noise reaches the
  IF. The DC drop across a resistor half (about 0.15 V) sets how much MID can carry, since the
  MID source keeps 0.15 V at ss_cold and ss_hot.
- With A and B the load gives 6.1 times the source's noise at ss_hot_bcs (3.6 at tt), the
  transconductor 5.3 (3.5), the sinks 1.8 (1.1), the termination 1.6 (1.2) and the nic 1.0
  (0.7). The transconductor's share includes the drawn gate resistance.
- Power at tt falls from 10.97 to 9.27 mW.

Levers that were measured and not taken, each on the edited netlist at ss_hot_bcs:

- 20% more transconductor current (xmn0 2.1 um, xmn1 0.96 um): -0.31 dB on A, -0.30 dB on A
  and B, against 0.25 dB of S11 at ff_cold and X at 0.058 V over the NMOS Vdsat at ss_cold
  (0.100 V before, ``gm_ac``).
- Load sources at L = 0.5 um on A with that current: -0.24 dB, with the IF flatness at
  6072 MHz falling to -1.2 dB, outside the specification's 1 dB.
- The quad at 7/16 instead of 1/2 of its current on A and B: +0.04 dB, since the division
  falls further.
- PMOS pin capacitors of 0.6 pF instead of 1.35 pF on A and B: +0.33 dB for 0.3 dB of S11.

Attempts
~~~~~~~~

1. A alone: 12.97 dB at ss_hot_bcs.
2. A and B, drawn and kept: 12.37 dB at ss_hot_bcs, 11.57 dB at ss_hot, 10.57 dB at tt. The
   stretch row is met at four corners of five, and the binding row keeps 1.63 dB.
3. A and B with 20% more transconductor current: 12.07 to 12.24 dB at ss_hot_bcs on the
   edited netlist, depending on the share at MID, so still short by up to 0.24 dB. Not kept,
   since it would take S11 at ff_cold to about -10.0 dB on the design view and X to 0.058 V
   over the NMOS Vdsat at ss_cold.

The stretch row stays missed at ss_hot_bcs, 12.37 dB against 12 dB, and the binding row keeps
1.63 dB of the 2 dB sought. The remaining levers cost S11 or headroom at the cold corners
while the noise is lost at the hot ones.
