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
- After the LO coupling MIMs were turned over in the schematic, LVS found LOP and LON on the
  top plates and the gate nets on the bottom plates, because a Metal5 tab still joined each
  bottom plate to its gate bus. The tab is gone. The top plate now reaches its gate bus
  through a 3 um TopMetal1 tab and a TopMetal1 to Metal3 stack beside the plate, and the LO
  pin is labelled on the Metal5 rim of the bottom plate. Magic's wiring capacitance on GP and
  GN fell from 44 and 48 fF to 36 and 40 fF, and LOP and LON now carry 18 fF each. The gate
  nets are still above the 15 fF wire load that the schematic gives them.

.. figure:: ../khamix_quad.png

   The quad from ``make layout``, rendered by ``make render`` (drawn layout). Contacts, vias
   and implants are hidden.

The planted layout fault gives switch M3 the gate net GN instead of GP. On the quad alone,
signoff's DRC stays clean with the fault and LVS fails on the GP and GN nets, while both pass
without it. The fault has not been run through the core configuration, whose LVS waits for
the whole core to be drawn.
