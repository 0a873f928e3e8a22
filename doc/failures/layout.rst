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

   The quad from ``make layout``, rendered by ``make render RENDER_CELLS=khamix_quad``
   (drawn layout). Contacts, vias and implants are hidden.

The planted layout fault gives switch M3 the gate net GN instead of GP. On the quad alone,
signoff's DRC stays clean with the fault and LVS fails on the GP and GN nets, while both pass
without it. Its result on the whole core is given under Core.

Transconductor
--------------

Each side is drawn once and placed twice, the N side mirrored about the centre line. The two
pin MIMs sit on the outer edge with their Metal5 bottom plates joined, and RFP is labelled on
that plate. Beside them the NMOS lies under the shared drain and the PMOS over it, with the
NMOS gate bar at the bottom and the PMOS gate bar at the top, so each bar faces its own pin
MIM. Each gate reaches its top plate through a stack and a short TopMetal1 tab. Both drains
run on Metal3 stripes to one link, which climbs to the top plate of Cc. Cc lies on the inner
side, with its bottom plate towards the quad. One side measures 102.1 by 62.4 um.

On the transconductor alone (its schematic copy without wire loads), signoff's DRC is clean
and LVS matches. One failure was met on the way:

- The well tie over the PMOS ran 0.2 um past the device ends while the NWell stopped 0.31 um
  past them, which left 0.11 um of enclosure against 0.24 um (NW.e, 4 errors). The tie now
  stops 0.1 um inside the device ends.

Magic's wiring capacitance per net of one side on the transconductor alone is compared with
the schematic's wire loads below. VDD is an AC ground, so it is listed too.

===============  ===========  ===========  ==================
Net              to VSS (fF)  to VDD (fF)  wire load (fF)
===============  ===========  ===========  ==================
RFP              18.9         0.1          18
GNP              9.5          0.0          8
GPP              5.3          5.2          5
XP               15.4         12.1         15
SP               21.8         0.1          28, run to quad
===============  ===========  ===========  ==================

Magic gives a MIM top plate a capacitance to the substrate although its own bottom plate lies
under it. Extracted alone, a 30 um pin MIM carries 4.2 fF on its top plate and Cc 6.9 fF, so
about 4 fF of each gate figure and 7 fF of the drain figure are the plates. With Metal5, the
MIMs and TopMetal1 taken out of the extraction, the drain keeps 9.5 fF to VSS and 12.0 fF to
VDD. We expect most of that to be the PCells' own drain columns beside their source columns,
21 gaps each of 3 um (NMOS) and 5 um (PMOS), as on the quad. The drain and the PMOS gates are
therefore about 12 and 5 fF above their wire loads. Each pin also couples 2.3 fF to each gate, which only adds to the pin MIMs.

Core
----

The quad sits at the origin with its LO capacitors towards the bottom edge. The nic, the load
and the CMFB are stacked above it on the centre line, and the transconductor sides take the
left and right edges with the inner edges of their Cc 100 um apart. The nic capacitor clears
the quad ring by 0.7 um, and the load's substrate ring is laid on the nic's, so the two share
one VSS strip. The CMFB's 4 pF compensation capacitor is placed beside the load, over the right
transconductor side, where the frame was empty. With the capacitor there and the CMFB moved
down onto the load, the core is 73.6 um lower than the first frame. The CMFB drawn alone keeps
the capacitor above the OTA. A VSS ring on Metal2 lies inside a VDD ring on Metal3, and every
port leaves across both rings on Metal4 or Metal5. The core measures 323.1 by 153.4 um, or
49,554 um2 by signoff's LVS.

========================  ====================  ====================
Region                    x (um)                y (um)
========================  ====================  ====================
quad                      -43.5 to 43.5         -42.7 to 6.1
nic                       -16.2 to 16.2         6.8 to 40.5
load                      -64.9 to 64.9         40.5 to 51.7
CMFB without capacitor    -10.9 to 10.9         52.4 to 89.2
CMFB capacitor            68.7 to 121.5         33.5 to 86.3
gm sides                  50.0 to 152.1 each    -31.2 to 31.2
========================  ====================  ====================

====================  ===========  =======
Port                  Edge         Layer
====================  ===========  =======
RFP, RFN              left, right  Metal5
LOP, LON              bottom       Metal5
IFP, IFN              top          Metal4
VBN VBT VBQ VLOB      bottom       Metal4
VREF                  bottom       Metal4
VDD, VSS              rings        Metal3, Metal2
====================  ===========  =======

The nets between the blocks are wired as follows:

- IFP and IFN rise on Metal4 at x = -13 and +13 um from the quad's IF stripes to the top edge.
  Each takes its own nic stripe (extended by 1 um on Metal3), its own load stripe and the top
  of its sense resistor on the way. The risers pass just outside the nic capacitor and the
  sense divider, so they are 98 um long and cross VDD only at the load rail, the CMFB well tie
  and the rings.
- VCMP drops on Metal4 along the centre line from the CMFB bus to the load's VCMP stripe. The
  stripe runs on past the load's right end to a stack and a TopMetal1 tab on the capacitor's
  top plate. The bottom plate reaches the CMFB's VDD strip through a Metal5 tab and a stack.
- VBQ runs up the centre line on Metal2 from the quad's bus to the nic's bus, under the nic
  capacitor.
- The load rail and the CMFB well tie are fed with VDD on Metal3 from both ends. The quad
  ring, the shared nic and load strip and the CMFB ring reach the VSS ring on Metal2.
- Each Cc bottom plate reaches its quad source stripe through a Metal5 to Metal3 stack and a
  6 um Metal3 run. VLOBP and VLOBN of the quad are joined on Metal2 between the LO capacitors
  and leave as VLOB.

The committed core configuration was run with ``signoff run signoff/khamix_core.toml --only
drc,lvs,pex``. DRC is clean, and LVS matches 41 devices and 13 ports against the core
schematic, which no longer carries wire loads. No failure was met in the assembly. With the
planted quad fault applied to a copy of the tree, the same run stays DRC clean and LVS fails,
with xquad/gp and xquad/gn unmatched.

The table gives the wiring capacitance per net from ``signoff extract`` on the core
(extracted layout), as each net's total to all other nets and its share to each supply.
The P and N sides of the transconductor read the same, so one row stands for both.

====================  =========  ===========  ===========  ===============================
Net                   total fF   to VSS (fF)  to VDD (fF)  largest other (fF)
====================  =========  ===========  ===========  ===============================
RFP, RFN              26.5       20.4         1.2          own gates, 2.3 each
GNP, GNN              14.8       9.6          0.0          RF pin 2.3
GPP, GPN              16.1       5.3          5.4          RF pin 2.3
XP, XN                34.8       16.6         12.1         source node 3.9
SP                    76.5       32.4         0.0          IFP 16.9, IFN 10.9
SN                    76.6       31.6         0.0          IFN 17.0, IFP 10.8
GP                    36.0       15.8         0.0          GN 8.6, IFN 3.6
GN                    40.2       16.0         0.0          GP 8.6, VBQ 6.6
IFP                   110.9      12.5         39.3         SP 16.9, VCMP 9.0, IFN 8.4
IFN                   112.4      12.5         40.4         SN 17.0, nic SN 8.6, IFP 8.4
VCMP                  85.7       20.7         44.8         IFP 9.0, IFN 6.5
nic SP                19.8       6.8          0.1          IFP 8.0, nic SN 3.5
nic SN                25.7       9.8          0.0          IFN 8.6, nic SP 3.5, VBQ 1.5
====================  =========  ===========  ===========  ===============================

Most of the IF figure belongs to the blocks themselves. About 40 fF is the load's drain columns
beside their VDD source columns, and 28 fF the quad's columns beside the source nodes. IFN sees
2.8 fF more of the quad's gate nets than IFP, because the IFN stripe is the one next to the
gate bars. The gate nets differ by 4 fF as on the quad alone, where GN runs next to the VBQ
bus. The nic's SN carries 6 fF more than its SP. Of that, about 4 fF is its capacitor's bottom
plate as on the nic alone, and 1 fF comes from VBQ, which passes under that plate. Magic
extracts the body of each rppd and rhigh as a separate floating node, which is left out of
these figures.

.. figure:: ../khamix_core.png

   The whole core from ``make layout``, rendered by ``make render`` (drawn layout). Contacts,
   vias and implants are hidden.

Before the nic and the load were placed, the frame was checked with a copy of the core
schematic that had no load instance and no wire loads. One failure was met then:

- VBT and VREF first ran down the left side on Metal4 risers 1 um apart for 125 um, which
  coupled them by 22.5 fF. VREF now runs down the right side. On the whole core they carry
  13.3 and 15.2 fF, most of it to VSS, and 0.6 fF between them.

No corner simulation has been run on the extracted core.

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
matched. No bench has been run on their extracted netlists.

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
drain and source columns of the 80 fingers on each side. The load schematic had no wire load, so
none of this was in the schematic runs made before the core was drawn. The whole mixer now runs
on the extracted core, which carries it. IFP couples 8.9 fF to VCMP and IFN 6.3 fF, because the
IFP stripe lies nearer the gate bar. In the nic, SN carries about 3 fF more than SP, which is the
bottom plate's capacitance to the substrate. Both source nodes and both IF nodes of the nic are
above the 10 fF that its schematic gives them. Magic extracts the body of each rppd and rhigh as
a separate floating node of about 4.5 fF, which is left out of these figures.

Quad and load at half current
-----------------------------

Each switch half is now 24 um in 6 fingers and each sink 40 um in 8 fingers, so the quad row
spans -26.1 to 26.1 um inside its ring. Each load bank is one 48-finger PMOS of 5 um fingers
between its dummies. Its 24 drain columns go to IFP, IFN and MID in the order ABMMBA four times,
so every bank reads the same from either end and the two side sources and the MID source share
one centroid over both banks. IFP and IFN keep neighbouring columns, because their match sets
the IF offset. MID has its own Metal3 stripe between the IF stripes, directly over the box
that joins the resistors' inner heads, and the box reaches it through one via stack. The load
now spans -46.3 to 46.3 um. The frame, the block heights and the other blocks are unchanged,
and the region and capacitance tables under Core were taken on the drawing before this
revision.

Two faults were met on the way:

- The quad's VBQ bus now ends at the sinks (x = -24.6 um), and the core's VBQ riser at
  x = -41.5 um stood off it. LVS found the gates of the quad and nic sinks, which share the
  bus, on a net of their own. The core now runs the bus on Metal3 out to the riser.
- The quarter-point gate drops of the two centre switch halves fell 0.25 um from the gate
  feeds at x = -1.0 and 1.0 um (M2.b, 2 errors, and V2.b, 1 error). Each switch half now has one
  drop in its middle.

The quad ring still reaches the VSS ring at x = -43 and 43 um, through Metal2 along its top
strip, so that no VSS runs under the LO capacitors. The Metal3 runs from the Cc bottom plates
to the quad's source stripes grow from 6 to 24 um. On the whole core, IFP and IFN now carry
75.9 and 76.9 fF of wiring capacitance (110.9 and 112.4 fF before), of which 13.5 fF is to MID
and 3.0 fF between them. MID carries 46.6 fF, 15.4 fF of it to VDD.

Power-down pull-up
------------------

The CMFB's pull-up xspu (w=1u l=0.13u, one finger) sits right of the PMOS mirror in the same
NWell, 1.2 um past the mirror's right gate drop. Its inner column is the source and rises to the
well tie; its outer column is the drain and drops to the VCMP bus. The NWell and its tie grow to
-6.8 and 6.8 um on both sides alike, so the two mirror halves keep equal distances to the well
edge, and the input row and the mirror are drawn as before. The gate bar runs left to a via
stack onto a short PDBI bus on Metal3, which the core runs out to x = 41.5 um (the mirror place
of VBQ) and down a 0.3 um Metal4 riser to the bottom edge, where PDBI is labelled with the other
bias ports.
The frame and the core's size are unchanged.

One failure was met: the lone Metal2 pad under the PDBI via was 0.12 um2 against 0.144 (M2.d,
1 error). The PDBI bus is now 0.5 um tall, so the pad grows with it.

DRC is clean, LVS matches 43 devices and 14 ports, and ``signoff run`` on the core passes with
the planted quad fault caught. From ``signoff extract`` on the core, VCMP carries 62.0 fF of
wiring capacitance against 61.0 fF before, 0.3 fF of the rise to the mirror gate net and 0.4 fF
to PDBI; the pull-up's drain junction and overlap come on top as device terms. PDBI itself
carries 11.2 fF, 6.5 fF of it to VSS, 1.7 fF to VREF and 1.4 fF to VDD. VREF falls from 15.1 to
14.5 fF, because the riser takes part of its capacitance to VSS.
