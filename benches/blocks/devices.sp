sg13_lv gm/ID, current density and fT at L = 0.13 um
.lib cornerMOSlv.lib mos_tt
.param vgs=0.6 vds=0.6 vdd=1.2

* 10 um devices, ten fingers, drain held at vds
vdn dn 0 {vds}
vgn gn 0 dc {vgs} ac 1
xmn dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=10

vdp dp 0 {vdd-vds}
vgp gp 0 dc {vdd-vgs} ac 1
vsp sp 0 {vdd}
xmp dp gp sp sp sg13_lv_pmos w=10u l=0.13u ng=10

.control
set num_threads=1
echo "columns: vgs, then for NMOS and PMOS: uA/um, gm/ID, fT in GHz, Cgg in fF/um"
let v = 0.30
while v < 1.001
  alterparam vgs = $&v
  reset
  op
  let gmn = @n.xmn.nsg13_lv_nmos[gm]
  let gmp = @n.xmp.nsg13_lv_pmos[gm]
  let jn = -1e6*i(vdn)/10
  let gmidn = gmn/(-i(vdn))
  let jp = 1e6*i(vdp)/10
  let gmidp = gmp/i(vdp)
  set gmn = "$&gmn"
  set gmp = "$&gmp"
  set row = "$&v $&jn $&gmidn"
  set rowp = "$&jp $&gmidp"
  destroy all

  * gate capacitance to every other terminal at 1 GHz
  ac lin 1 1e9 1e9
  let cgn = -imag(i(vgn))/(2*pi*1e9)
  let cgp = -imag(i(vgp))/(2*pi*1e9)
  let ftn = $gmn/(2*pi*cgn)/1e9
  let ftp = $gmp/(2*pi*cgp)/1e9
  let cgn = 1e15*cgn/10
  let cgp = 1e15*cgp/10
  echo "device $row $&ftn $&cgn $rowp $&ftp $&cgp"
  destroy all
  let v = v + 0.05
end
.endc
.end
