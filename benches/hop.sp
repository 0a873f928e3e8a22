Khamix IF amplitude after a band hop
.include ../ip/khamix.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
* One hop keeps the run short. Band group 3 hops into the top band, where the gain is lowest;
* the rig's stand-in tests hop across both groups.
set group_list = ( 3 )
.endc
.include rig/hop.cir
.end
