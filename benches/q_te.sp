cisquad BP Q from its ring-down before and after a test-mode cycle
* IREF is trimmed by AC for a 2.0 MHz centre. The transient starts powered down, PD falls at 1 us,
* a 20 mV step at IN at 8 us rings BP down (Q before), TE is high from 12 us to 32 us (oscillation
* built up and held), and a 20 mV step back down at 40 us rings BP down again (Q after). A first step at
* 4 us landed while BP was still settling from power-up and read Q 0.5-0.8% off with TE never raised.
* cisquad.post takes q_before, q_after, q_shift_pct and f0_after_mhz from the two ring-downs.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftrim=2meg pdstart=0
.param tstep1=8u tte_on=12u tte_off=32u tstep2=40u vstep=20m
.csparam ftrim_hz = {ftrim}
.csparam tstep1_s = {tstep1}
.csparam tstep2_s = {tstep2}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
* 2 ns edges
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 {tte_on} 0 {tte_on+2n} {vdd} {tte_off} {vdd} {tte_off+2n} 0)
vsrc src 0 dc {vmid} ac 1 pwl(0 {vmid} {tstep1} {vmid} {tstep1+2n} {vmid+vstep}
+    {tstep2} {vmid+vstep} {tstep2+2n} {vmid})
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM
* f0 goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/f0)^1.8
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

* STEP, TEST-MODE CYCLE, STEP
alterparam pdstart = 1
reset
save v(bp) v(xdut.xsection.vagc)
tran 1n 44u 0 2n
set wr_singlescale
set wr_vecnames
wrdata q_te_tran.txt v(bp) v(xdut.xsection.vagc)
* each step's edge midpoint
let before_s = tstep1_s + 1e-9
let after_s = tstep2_s + 1e-9
echo $&before_s > q_te_step_before.txt
echo $&after_s > q_te_step_after.txt
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
