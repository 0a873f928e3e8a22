Khamix LO leakage out of the RF pins
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
* The top LO leaked most in every one of 30 mismatch samples at tt run at 3332, 5972 and
* 7556 MHz, so the sign-off run reads it alone to save CI time.
set lo_list = ( 7556e6 )
.endc
.include rig/lo_leak.cir
.end
