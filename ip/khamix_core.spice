.include khamix_gm.spice
.include khamix_quad.spice
.include khamix_load.spice
.include khamix_nic.spice
.include khamix_cmfb.spice

.subckt khamix_core RFP RFN LOP LON IFP IFN VBN VBQ VBT VLOB VREF PDBI VDD VSS
xgm RFP RFN SP SN VBN VDD VSS khamix_gm
xquad SP SN LOP LON IFP IFN VLOB VLOB VBQ VSS khamix_quad
xload IFP IFN VCMP VDD VSS khamix_load
xnic IFP IFN VBQ VSS khamix_nic
xcmfb IFP IFN VREF VCMP VBT PDBI VDD VSS khamix_cmfb
.ends khamix_core
