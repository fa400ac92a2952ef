cisquad test-mode isolation from a strong tone at IN
* IREF is trimmed by AC for a 2.0 MHz centre. Two test-mode transients follow, TE rising at 1 us: one with IN
* quiet and one with a 200 mV peak tone at 3.1 MHz on IN, which TGin must keep off P. cisquad.post compares
* the oscillation frequencies over 6-16 us.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u tone_v=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 pwl(0 0 1u 0 1.002u {vdd})
vsrc src 0 dc {vmid} ac 1 sin({vmid} {tone_v} 3.1meg)
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* QUIET
reset
save v(bp)
tran 1n 16u 0 2n
wrdata isolation_quiet.txt v(bp)

* TONE
alterparam tone_v = 0.2
reset
save v(bp)
tran 1n 16u 0 2n
wrdata isolation_tone.txt v(bp)
.endc
.end
