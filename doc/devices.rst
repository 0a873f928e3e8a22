Device reading
==============

The transconductor and the quad were sized from ``benches/blocks/devices.sp``, which sweeps a 10 um,
ten-finger sg13_lv NMOS and PMOS at L = 0.13 um with 0.6 V across the drain, at tt and 27 C.
It prints the current density, gm/ID, fT and the gate capacitance to every other terminal.

=========  ===========  =====  ========  ===========  =====  ========
Vgs (V)    NMOS uA/um   gm/ID  fT (GHz)  PMOS uA/um   gm/ID  fT (GHz)
=========  ===========  =====  ========  ===========  =====  ========
0.50       5.3          15.0   11.2      4.1          14.1   8.1
0.60       18.4         10.4   24.3      12.8         9.2    15.6
0.70       44.6         7.6    40.6      27.8         6.6    23.4
0.80       85.7         5.6    55.8      49.1         4.9    30.3
0.90       140.5        4.3    67.4      75.9         3.8    35.4
=========  ===========  =====  ========  ===========  =====  ========

The gate capacitance with the drain at AC ground is 1.25 fF/um (NMOS) and 1.20 fF/um (PMOS)
near 0.6 V. Two readings shaped the design:

- The gate-drain capacitance is 0.42 fF/um (NMOS) and 0.38 fF/um (PMOS), almost all overlap,
  so a gate in a stage with a Miller gain near 1 sees about 1.67 fF/um.
- At L = 0.26 um the NMOS carries about twice the current of L = 0.13 um at the same Vgs
  (reverse short-channel effect), while the PMOS carries about half.
