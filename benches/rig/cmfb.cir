.param vdd=1.2
* state 1 holds one switch pair fully on; form 1 is the grounded form of the next stage
.param state=0 form=0 probe=0

vdd vdd 0 {vdd}
iref vdd iref 100u

* RF terminated, LO pins at rest through the source resistance
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* MIXER WITH THE LOOP OPEN AT THE OTA OUTPUT
xterm rfp rfn 0 khamix_term
xbias iref 0 vbn vbq vbt vlob vref pdbi vdd 0 khamix_bias
xgm rfp rfn sp sn vbn vdd 0 khamix_gm
xquad sp sn lop lon ifp ifn vlobp vlobn vbq 0 khamix_quad
xload ifp ifn vcmpl vdd 0 khamix_load
xnic ifp ifn vbq 0 khamix_nic
xcmfb ifp ifn vref vcmpo vbt pdbi vdd 0 khamix_cmfb

* frozen LO phase through the quad's two bias ports
vstatep vlobp vlob dc {0.45*state}
vstaten vlob vlobn dc {0.45*state}

* double injection: the voltage probe in series, the current probe into the load side
vinj vcmpl vcmpo dc 0 ac {1-probe}
iinj 0 vcmpl dc 0 ac {probe}

* NEXT STAGE, floating or grounded
cfloat ifp ifn {1p*(1-form)+1a}
cgndp ifp 0 {2p*form+1a}
cgndn ifn 0 {2p*form+1a}
rif ifp ifn 2k

.control
set num_threads=1
set wr_singlescale
foreach state 0 1
  foreach form 0 1
    alterparam state = $state
    alterparam form = $form
    alterparam probe = 0
    reset
    ac dec 40 1e4 10e9
    let driver = v(vcmpo)
    let load = v(vcmpl)
    wrdata voltage{$state}{$form}.txt driver load
    destroy all
    alterparam probe = 1
    reset
    ac dec 40 1e4 10e9
    let driver = i(vinj)
    wrdata current{$state}{$form}.txt driver
    destroy all
  end
end
.endc
