cisquad amplitude loop: start-up from test-enable and a step in the excess gain
* IREF is trimmed by AC for a 2.0 MHz centre. PD falls at 1 us with IN quiet, TE rises at 6 us, and at
* 22 us a kit switch puts 250 kohm (4 uS, about a tenth of the excess gain) from BP to a mid-rail source.
* cisquad.post takes t_start_us (TE to the last period outside 1 dB of the held amplitude), start_peak_pct,
* step_dev_pct (largest envelope deviation after the step) and decay_ratio (the rebound over that deviation).
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u pdstart=0 tte=6u tstep=22u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 {tte} 0 {tte+2n} {vdd})
vsrc src 0 dc {vdd/2} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

* EXCESS-GAIN STEP
vstep gs 0 pwl(0 0 {tstep} 0 {tstep+5n} {vdd})
vmid mid 0 {vdd/2}
rstep mid sw 250k
xsw sw gs bp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
alterparam pdstart = 1
reset

* WHOLE RUN
save v(bp) v(xdut.vcm) v(te) v(xdut.vagc)
tran 1n 36u 0 2n
set wr_singlescale
set wr_vecnames
wrdata agc_loop_tran.txt v(bp) v(xdut.vcm) v(te) v(xdut.vagc)
echo 22e-6 > agc_loop_step.txt
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
