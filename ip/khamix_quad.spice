.subckt khamix_quad SP SN LOP LON IFP IFN VLOBP VLOBN VBQ VSS

* SWITCHES
* 48 um keeps an on switch in weak inversion at 0.625 mA, so the source node is low
* impedance and takes most of the RF current from Cc
xm1 IFP GP SP VSS sg13_lv_nmos w=48u l=0.13u ng=12
xm2 IFN GN SP VSS sg13_lv_nmos w=48u l=0.13u ng=12
xm3 IFN GP SN VSS sg13_lv_nmos w=48u l=0.13u ng=12
xm4 IFP GN SN VSS sg13_lv_nmos w=48u l=0.13u ng=12

* SINKS
* The load sources carry this current, and their noise with it, so the quad runs at half
* the current that its source division alone would choose. L = 0.26 um for output
* resistance, 0.625 mA each with the drain near 0.22 V.
xms1 SP VBQ VSS VSS sg13_lv_nmos w=40u l=0.26u ng=8
xms2 SN VBQ VSS VSS sg13_lv_nmos w=40u l=0.26u ng=8

* LO COUPLING
* 2 pF against about 140 fF of switch gates loses about 0.5 dB of LO swing. The bottom
* plate sits on the LO pin, which is driven from 50 ohm, and not on the gate.
xclp GP LOP cap_cmim w=36.5u l=36.5u
xcln GN LON cap_cmim w=36.5u l=36.5u
* 20 kohm against 2 pF puts the feed corner near 4 MHz
xrlp VLOBP GP VSS rhigh w=0.5u l=7.4u b=0
xrln VLOBN GN VSS rhigh w=0.5u l=7.4u b=0
.ends khamix_quad
