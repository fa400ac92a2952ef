cisquad BP settling after power-down is released, tone at the centre frequency
* IREF is trimmed by AC for a 2.0 MHz centre. The transient starts powered down (PD high at the
* operating point), PD falls at 1 us, and cisquad.post times BP into 1 dB of its final swing.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftone=2meg pdstart=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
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
set tone_hz = $&x_fc

* RELEASE FROM POWER-DOWN
alterparam ftone = $tone_hz
alterparam pdstart = 1
reset
save v(bp)
tran 1n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle_tran.txt v(bp)
echo $tone_hz > settle_tone.txt
echo 1.001e-6 > settle_release.txt
.endc
.end
