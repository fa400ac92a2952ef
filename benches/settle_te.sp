cisquad test-mode start after power-down is released with TE already high
* IREF is trimmed by AC for a 2.0 MHz centre. The transient starts powered down with TE high, PD falls at
* 1 us, and cisquad.post times the oscillation at BP into 1 dB of its held amplitude. The tone stays on
* at IN, so that TGin's isolation is part of the case.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftone=2meg pdstart=0 testmode=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 {vdd*testmode}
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

* RELEASE FROM POWER-DOWN IN TEST MODE
* 40 us: twice the test-mode limit of 20 us, so that a late start still gives its figure
alterparam ftone = $tone_hz
alterparam pdstart = 1
alterparam testmode = 1
reset
save v(bp) v(xdut.vcm)
tran 1n 40u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle_te_tran.txt v(bp) v(xdut.vcm)
echo 1.001e-6 > settle_te_release.txt
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
