Core layout
===========

Failures met while the quad and the CMFB were drawn, each checked with signoff's DRC and
LVS on the block alone (schematic copy without its wire loads):

- The gate contacts on the end fingers stood out of the poly bar, because the bar stopped at
  the outer finger edges and a contact is wider than a 0.13 um finger (Cnt.g, and Cnt.d on the
  0.26 um sink fingers, 24 errors). The bar now runs 0.15 um past the outer finger centres.
- Gate drops placed at the quarter points of a bar fell off the 5 nm grid, which also gave
  Via1 and Via2 cuts of the wrong width (V1.a, V2.a and 192 off-grid edges). Every coordinate
  is now snapped to 5 nm before it is written.
- The CMFB's PMOS drain pads were 0.065 um2 of Metal1 against a minimum of 0.09 (M1.d, 2
  errors). They are now 0.52 um long.
- Metal2 laid over the whole height of every switch column put 62 fF between each IF node and
  the two source nodes, against 25 fF of estimated IF wire load. The columns now reach their
  Metal3 stripes through short Metal2 pads, which gives 28 fF. What is left is mostly the
  finger-to-finger Metal1 of the devices themselves.
