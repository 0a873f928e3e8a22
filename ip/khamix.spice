.include khamix_term.spice
.include khamix_bias.spice
.include khamix_core.spice

.subckt khamix RFP RFN LOP LON IFP IFN IREF PD VDD VSS
xterm RFP RFN VSS khamix_term
xbias IREF PD VBN VBQ VBT VLOB VREF PDBI VDD VSS khamix_bias
xcore RFP RFN LOP LON IFP IFN VBN VBQ VBT VLOB VREF PDBI VDD VSS khamix_core

* WIRE LOADS
* Every block is drawn, so only the wires between them remain: pad to core on each RF side,
* pin to core on each LO side, core to pin on each IF side, and the bias runs.
xwrp RFP VSS cparasitic c=30f
xwrn RFN VSS cparasitic c=30f
xwlp LOP VSS cparasitic c=30f
xwln LON VSS cparasitic c=30f
xwip IFP VSS cparasitic c=20f
xwin IFN VSS cparasitic c=20f
xwbn VBN VSS cparasitic c=10f
xwbq VBQ VSS cparasitic c=10f
xwbl VLOB VSS cparasitic c=10f
xwbt VBT VSS cparasitic c=10f
xwvr VREF VSS cparasitic c=10f
xwpd PDBI VSS cparasitic c=10f
.ends khamix
