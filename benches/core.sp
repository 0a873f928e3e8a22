Khamix core converting 6072 MHz to 100 MHz
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
set rf_list = ( 6072e6 )
set if_list = ( 100e6 )
.endc
.include rig/conversion.cir
.end
