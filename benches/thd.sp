cisquad BP THD with a 50 mV peak tone at the centre frequency
* IREF is trimmed by AC for a 2.0 MHz centre; the tone then runs at that centre for 14 us and
* cisquad.post takes THD over the last ten periods of BP.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftone=2meg ftrim=2meg
.csparam ftrim_hz = {ftrim}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 0
vsrc src 0 dc {vmid} ac 1 sin({vmid} 50m {ftone})
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM
let iset = 10e-6*(ftrim_hz/2e6)^1.8
let step = 0
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 100 300k 15meg
  meas ac x_fc when vp(bp)=0
  let iset = iset * (ftrim_hz/x_fc)^1.8
  let step = step + 1
end
alterparam iref = $&iset
reset
ac dec 100 300k 15meg
meas ac x_fc when vp(bp)=0
set tone_hz = $&x_fc

* TONE AT THE CENTRE
alterparam ftone = $tone_hz
reset
save v(bp)
tran 1n 14u 0 2n
set wr_singlescale
set wr_vecnames
wrdata thd_tran.txt v(bp)
echo $tone_hz > thd_tone.txt
.endc
.end
