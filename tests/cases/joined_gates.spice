* one joined NMOS, one PMOS, a capacitor
.subckt block a g s VDD VSS
XM0 a g s VSS sg13_lv_nmos w=4e-06 l=0.13u ng=2 ad=1p pd=4u as=1p ps=4u pre_layout=0
XM1 a g VDD VDD sg13_lv_pmos w=5e-06 l=0.2u ng=1 ad=1p pd=4u as=1p ps=4u pre_layout=0
X4 a s cap_cmim w=10u l=10u
.ends block
