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

Load, nic and CMFB revision
---------------------------

The load is drawn as two banks of PMOS current sources with the two rppd halves between them.
Each bank is one 80-finger device of 5 um fingers with a dummy at each end. Its drain columns,
two fingers each, go to IFP and IFN in ABBA order, so the whole row reads the same from either
end and both sources share its centre. The resistors lie end to end across the centre line and
MID joins their inner heads. IFP and IFN run the full width on Metal3 stripes over the row, and
VCMP on a Metal3 stripe along the top edge, so that straps from above can land anywhere on them.
VDD is a Metal1 and Metal2 rail along the bottom, over the well ties.

The nic row holds the pair split into halves in ABBA order between two dummies, with a sink at
each end. Each gate rises on Metal2 to the other side's drain stripe through a gap beside its
half. The source MIM is centred below the row. SP reaches its top plate through a TopMetal1 tab
on the left, and SN its bottom plate through a Metal5 tab on the right.

The CMFB input pair is now drawn at L = 1 um and the PMOS mirror at w=1.28u l=0.2u. The well
tie and the VDD stacks of the compensation MIM follow the taller mirror, and the sense resistors
move out with the wider substrate ring.

Failures met on the way:

- In the CMFB, the mirror's gate drops at x = 3.1 um fell on the M2 drain risers once the input
  pair had grown. Both cross the same bus band, and LVS found MIRROR shorted to VCMP (one PMOS in
  the layout against two). Each gate drop is now placed midway between the M2 and M1 drain risers
  of its side.
- In the load, the pSD of neighbouring PCells was 0.24 um apart across the 0.6 um gaps (pSD.b,
  4 errors). One pSD box now covers each bank.

Each block was checked on its own with signoff's DRC, LVS and pex, and all three are clean and
matched. None has been through the core configuration, and no bench has been run on the
extracted netlists.

=====  ====================  ===================
Block  Width x height (um)   Area from LVS (um2)
=====  ====================  ===================
load   129.7 x 11.3          1460
nic    32.5 x 33.7           1096
cmfb   52.8 x 91.9           4852
=====  ====================  ===================

The wiring capacitance below is each net's total to all other nets, from ``signoff extract``
on the block alone (extracted layout).

=====  =====  =============  ======================
Block  Net    Extracted fF   Schematic wire load fF
=====  =====  =============  ======================
load   IFP    54.6           none
load   IFN    55.3           none
load   VCMP   67.8           none
nic    IFP    13.9           10
nic    IFN    13.6           10
nic    SP     19.3           10
nic    SN     23.0           10
cmfb   VCMP   17.9           none
=====  =====  =============  ======================

Of the load's IF capacitance, 38.5 fF (IFP) and 39.6 fF (IFN) is to VDD, mostly between the
drain and source columns of the 80 fingers on each side. The load schematic has no wire load, so
none of this is in the schematic runs. IFP couples 8.9 fF to VCMP and IFN 6.3 fF, because the
IFP stripe lies nearer the gate bar. In the nic, SN carries about 3 fF more than SP, which is the
bottom plate's capacitance to the substrate. Both source nodes and both IF nodes of the nic are
above the 10 fF that its schematic gives them. Magic extracts the body of each rppd and rhigh as
a separate floating node of about 4.5 fF, which is left out of these figures.
