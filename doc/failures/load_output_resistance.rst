Load resistance and the drains on the IF
========================================

Failure
-------
The first cut of the retuned load, rppd of 500 ohm a half with PMOS sources of 400 um, gave Reff
of only 214 ohm per side at tt on the IF port bench, against about 260 ohm planned.

Cause
-----
Besides the next stage (1 mS per side), the IF nodes carry about 1.65 mS per side of output
conductance: the PMOS sources at L = 0.2 um (about 0.76 mS each) and the quad's switch drains,
whose sources see the low impedance of the other switch. The rppd is therefore the smaller share
of the load, and Reff moves only slowly with it (rppd of 630 and 730 ohm a half gave 236 and 249
ohm).

Fix
---
The rppd halves were lengthened to set Reff, first to 830 ohm a half for 260 ohm and then back to
630 ohm a half for about 240 ohm, to hold the IF flatness (see the note on IF flatness with the
negative capacitance). Because the output resistances take a large share, Reff varies with the
MOS corner more than with the res corner: 231 to 252 ohm at 100 MHz over the five corners.
