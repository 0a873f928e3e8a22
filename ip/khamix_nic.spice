.subckt khamix_nic IFP IFN VBQ VSS

* CROSS-COUPLED PAIR
xm1 IFP IFN SP VSS sg13_lv_nmos w=50u l=0.13u ng=10     ; moderate inversion at 5 uA/um, gN near 3.9 mS
xm2 IFN IFP SN VSS sg13_lv_nmos w=50u l=0.13u ng=10

* SOURCE CAPACITOR
* Cs is open at DC, so the pair has no DC loop gain and no second state.
xcs SP SN cap_cmim w=23u l=23u                          ; 0.8 pF, 2Cs 8% under the positive IF capacitance at 70% load and wcs

* SINKS
* Their noise reaches the IF in full, so they stay at the quad sink's low density.
xms1 SP VBQ VSS VSS sg13_lv_nmos w=16u l=0.26u ng=3     ; one fifth of a quad sink, 0.25 mA, saturated at 0.18 V
xms2 SN VBQ VSS VSS sg13_lv_nmos w=16u l=0.26u ng=3
.ends khamix_nic
