.param vdd=1.2
.param alo=0.447 flo=7556e6
.option method=gear reltol=1e-4

* the mixer's supply apart from the reference's
vdd vdd 0 dc {vdd}
vmix vdd vddmix 0

* REFERENCE
* A PMOS mirror at VDD, as in the late-reference bench: with the mirror's sink open the pin
* rises to VDD and no further, where an ideal source would drive it towards breakdown.
xmr0 rd rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmr1 rdout rd vdd vdd sg13_lv_pmos w=20u l=2u ng=4
vsense rd rdsink 0
isink rdsink 0 dc 100u
vpin rdout iref 0
cpin iref 0 0.5p

vpd pd 0 dc {pd_high} ac 1

rrfp rfp 0 50
rrfn rfn 0 50

* the top LO, running throughout
vlop slop 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

xdut rfp rfn lop lon ifp ifn iref pd vddmix 0 khamix
cif ifp ifn 1p
rif ifp ifn 2k

.control
set num_threads=1

* 20 ns from the operating point, then 600 whole LO periods
save i(vmix) i(vpin) i(vpd) v(iref) v(vdd)
tran 5p 99.41n 0 5p
meas tran idd avg i(vmix) from=20n to=99.4088n
meas tran ipin avg i(vpin) from=20n to=99.4088n
meas tran ipd avg i(vpd) from=20n to=99.4088n
meas tran pin_max max v(iref) from=0 to=99.4088n
meas tran supply avg v(vdd) from=20n to=99.4088n

* The pin must stay at or under VDD, or the reference is not one that a product delivers.
let pin_over_mv = 1000*(pin_max - supply)
echo "iref_pin_over_vdd_mv = $&pin_over_mv"
let iref_pin_na = 1e9*ipin
let pd_input_ua = -1e6*ipd
echo "iref_pin_current_na = $&iref_pin_na"
echo "pd_input_current_ua = $&pd_input_ua"
if pin_over_mv > 10
  echo "error: the reference pin rose above VDD"
else
  let pd_current = 1e6*idd
  echo "pd_current_ua = $&pd_current"
end

* PD INPUT, powered down
ac lin 1 10meg 10meg
let pd_input_cap = -1e15*imag(i(vpd))/(2*pi*10e6)
echo "pd_input_cap_ff = $&pd_input_cap"
.endc
