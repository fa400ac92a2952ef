cisquad centre frequency against IREF over its span, for the datasheet
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 0
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* SPAN 3.2 TO 32 UA, NINE POINTS A DECADE APART BY 10^(1/8)
let point = 0
while point < 9
  let iset = 3.2e-6 * 10^(point/8)
  alterparam iref = $&iset
  reset
  ac dec 100 200k 20meg
  let x_fc = 0
  meas ac x_fc when vp(bp)=0
  let iref_ua = iset*1e6
  let f0_mhz = x_fc/1e6
  set tag = $&point
  echo "iref_ua_$tag = $&iref_ua"
  if x_fc > 0
    echo "f0_mhz_$tag = $&f0_mhz"
  end
  let point = point + 1
end
.endc
.end
