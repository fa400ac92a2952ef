cisquad filter-mode stability: BP ringing after an input step
* IREF is trimmed by AC for a 2.0 MHz centre; a 20 mV step at IN follows at 2 us, and cisquad.post
* divides the BP swing 2-3 us after the step by that in the first microsecond.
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
vsrc src 0 dc {vmid} ac 1 pwl(0 {vmid} 2u {vmid} 2.002u {vmid+0.02})
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM
let iset = 10e-6
let step = 0
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 100 300k 15meg
  meas ac x_fc when vp(bp)=0
  let iset = iset * (2e6/x_fc)^1.8
  let step = step + 1
end
alterparam iref = $&iset
reset
ac dec 100 300k 15meg
meas ac x_fc when vp(bp)=0

* STEP
save v(bp)
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata stable_tran.txt v(bp)
echo 2.001e-6 > stable_step.txt
.endc
.end
