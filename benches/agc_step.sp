cisquad amplitude loop: step response of the held envelope
* IREF is trimmed by AC for the centre ftrim. The transient starts powered down, PD falls at 1 us and TE
* rises at 3 us; at 24 us a 0.35 uA step out of the loop's reference tap (about 12% of its current) raises
* the held amplitude about 6%, under the fast path's threshold, so the slow loop alone answers.
* cisquad.post takes the envelope's overshoot and the phase margin that it implies.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftrim=2meg pdstart=0 tstep=24u istep=0.35u
.csparam ftrim_hz = {ftrim}
.csparam tstep_s = {tstep}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 3u 0 3.002u {vdd})
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

* REFERENCE STEP
istep xdut.xsection.xagc.vtap 0 pwl(0 0 {tstep} 0 {tstep+10n} {istep})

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

* TEST MODE AND STEP
alterparam pdstart = 1
reset
save v(bp) v(xdut.vcm)
tran 2n 40u 0 4n
set wr_singlescale
set wr_vecnames
wrdata agc_step_tran.txt v(bp) v(xdut.vcm)
echo "$&tstep_s" > agc_step_time.txt
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
