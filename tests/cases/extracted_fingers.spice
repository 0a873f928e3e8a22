* two fingers of one device, the second turned over, a shorted dummy, a narrower finger
.subckt block a g s VSS
X0 a g s VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 s g a VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=9u as=2p ps=9u w=2u l=0.13u pre_layout=0
X3 a g s VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X4 a s cap_cmim w=10u l=10u
Cw0 a VSS 5e-15
.ends block
