.subckt khamix_quad SP SN LOP LON IFP IFN VLOBP VLOBN VBQ VSS

* SWITCHES
* 96 um keeps an on switch in weak inversion at 1.25 mA, so the source node is low
* impedance and takes most of the RF current from Cc
xm1 IFP GP SP VSS sg13_lv_nmos w=96u l=0.13u ng=24
xm2 IFN GN SP VSS sg13_lv_nmos w=96u l=0.13u ng=24
xm3 IFN GP SN VSS sg13_lv_nmos w=96u l=0.13u ng=24
xm4 IFP GN SN VSS sg13_lv_nmos w=96u l=0.13u ng=24

* SINKS
* L = 0.26 um for output resistance, 1.25 mA each with the drain near 0.25 V
xms1 SP VBQ VSS VSS sg13_lv_nmos w=80u l=0.26u ng=16
xms2 SN VBQ VSS VSS sg13_lv_nmos w=80u l=0.26u ng=16

* LO COUPLING
* 2 pF against about 270 fF of switch gates loses about 1 dB of LO swing. The bottom
* plate sits on the LO pin, which is driven from 50 ohm, and not on the gate.
xclp GP LOP cap_cmim w=36.5u l=36.5u
xcln GN LON cap_cmim w=36.5u l=36.5u
* 20 kohm against 2 pF puts the feed corner near 4 MHz
xrlp VLOBP GP VSS rhigh w=0.5u l=7.4u b=0
xrln VLOBN GN VSS rhigh w=0.5u l=7.4u b=0
.ends khamix_quad
