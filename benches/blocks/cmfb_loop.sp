khamix common-mode feedback loop gain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../ip/khamix_load.spice
.include ../../ip/khamix_nic.spice
.include ../../ip/khamix_cmfb.spice
.include ../../ip/khamix_bias.spice

* Load, CMFB and bias with the loop open between the OTA output (OUT) and the
* load gates (GATE). VDDB feeds bias and CMFB, VDDL the load.
.subckt cm_loop IFP IFN OUT GATE VDDB VDDL VSS
iref VDDB IREF dc 100u
xbias IREF VSS VBN VBQ VBT VLOB VREF PDBI VDDB VSS khamix_bias
xcmfb IFP IFN VREF OUT VBT PDBI VDDB VSS khamix_cmfb
xload IFP IFN GATE VDDL VSS khamix_load
xnic IFP IFN VBQ VSS khamix_nic
iquadp IFP VSS dc 1.25m
iquadn IFN VSS dc 1.25m
cquadp IFP VSS 100f
cquadn IFN VSS 100f
.ends cm_loop

* SUPPLIES
vdda vdda 0 dc {vdd}
vddb vddb 0 dc {vdd}
vddl vddl 0 dc {vdd}

* FORM A, 1 PF ACROSS
xa ifpa ifna outa gatea vdda vddl 0 cm_loop
rifa ifpa ifna 2k
cifa ifpa ifna 1p

* FORM B, 2 PF EACH SIDE
xb ifpb ifnb outb gateb vddb vddl 0 cm_loop
rifb ifpb ifnb 2k
cifpb ifpb 0 2p
cifnb ifnb 0 2p

* TIAN PROBES
* The break is the single VCMP net, so the injection is common mode.
vproba gatea outa dc 0 ac 0
iproba 0 outa dc 0 ac 0
vprobb gateb outb dc 0 ac 0
iprobb 0 outb dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let vcm_if_v = (v(ifpa) + v(ifna))/2
let vcmp_v = v(outa)
let vref_v = v(xa.vref)
let vcm_error_mv = 1e3*(vcm_if_v - vref_v)
let i_bias_cmfb_ua = -1e6*i(vdda)
let ota_tail_v = v(xa.xcmfb.tail)
let ota_out_vds_v = v(outa) - v(xa.xcmfb.tail)
let ota_tail_vdsat_v = @n.xa.xcmfb.xmt.nsg13_lv_nmos[vdss]
let ota_input_vdsat_v = @n.xa.xcmfb.xm2.nsg13_lv_nmos[vdss]
print vcm_if_v vcmp_v vref_v vcm_error_mv i_bias_cmfb_ua ota_tail_v ota_out_vds_v ota_tail_vdsat_v ota_input_vdsat_v

* TIAN LOOP GAIN
* Voltage injection, then current injection, at the same break.
* Tv = -v(out)/v(gate) from the first run. Ti = i(into OTA)/i(into load) from the
* second, where 1 A is injected at OUT and -i(vprob) flows on to GATE.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) is then positive at DC for negative feedback.
alter @vproba[acmag]=1
alter @vprobb[acmag]=1
ac dec 40 1 10g
alter @vproba[acmag]=0
alter @vprobb[acmag]=0
alter @iproba[acmag]=1
alter @iprobb[acmag]=1
ac dec 40 1 10g

foreach form a b
  let tv = -ac1.v(out$form)/ac1.v(gate$form)
  let iprobe = -i(vprob$form)
  let ti = (1 - iprobe)/iprobe
  let lg_$form = (tv*ti - 1)/(tv + ti + 2)
  let lg_db_$form = db(lg_$form)
  let lg_ph_$form = 180/pi*cph(lg_$form)
  meas ac fc_$form when lg_db_$form=0 fall=1
  meas ac ph_$form find lg_ph_$form when lg_db_$form=0 fall=1
  let pm_$form = 180 + ph_$form
end

* SENSE DIVIDER POLE
* The divider against the OTA input, from the first run.
let sense_tf = ac1.v(xa.xcmfb.sense)/((ac1.v(ifpa) + ac1.v(ifna))/2)
let sense_db = db(sense_tf)
meas ac sense_pole when sense_db=-3 fall=1

* FIGURES
let pm_a_deg = pm_a
let pm_b_deg = pm_b
let loop_gain_db = lg_db_a[0]
let fc_a_mhz = fc_a/1e6
let fc_b_mhz = fc_b/1e6
let pm_deg = pm_a
let fc_mhz = fc_a_mhz
if pm_b < pm_a
  let pm_deg = pm_b
  let fc_mhz = fc_b_mhz
end
let sense_pole_mhz = sense_pole/1e6
let sense_over_fc = sense_pole/max(fc_a, fc_b)
foreach figure pm_a_deg pm_b_deg pm_deg loop_gain_db fc_mhz fc_a_mhz fc_b_mhz sense_pole_mhz sense_over_fc
  print $figure
end
.endc

.end
