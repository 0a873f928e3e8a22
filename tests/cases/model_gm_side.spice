* linear stand-in of the transconductor side: each pin terminated in 50 ohm, a gate behind
* 1 pF, 20 mS from the gate into X, 50 fF from the gate to X, 300 ohm and 150 fF at X
.param vdd=1.2
.subckt khamix_gm_side XP XN RFP RFN IREF PD VDD VSS
riref IREF VSS 1k
rtp RFP VSS 50
cip RFP GP 1p
rgp GP VSS 10k
cgp GP VSS 200f
cfp GP XP 50f
gmp XP VSS GP VSS 20m
rop XP VSS 300
cop XP VSS 150f
rtn RFN VSS 50
cin RFN GN 1p
rgn GN VSS 10k
cgn GN VSS 200f
cfn GN XN 50f
gmn XN VSS GN VSS 20m
ron XN VSS 300
con XN VSS 150f
.ends khamix_gm_side
