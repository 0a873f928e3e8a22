Conversion bench narrowed to 6072 MHz and IF 100 MHz, on a multiplier of known gain
.param mix_k=5 mix_a3=0
.include ideal_mixer.spice
.control
set rf_list = ( 6072e6 )
set if_list = ( 100e6 )
.endc
.include ../../benches/rig/conversion.cir
.end
