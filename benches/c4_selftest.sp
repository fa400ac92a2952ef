cisquad4 whole cascade: each section's test mode read by the self-test counter, section A then section B
* IREF is trimmed by AC so that the cascade's centre, the geometric mean of its -3 dB edges, is 2.0 MHz; the
* same sweep gives each section's own AC centre, A's from IN to BP_A and B's from BP_A to BP, where its phase
* crosses zero. The transient starts powered down and PD falls at 1 us; a 25 mV tone at 2.0 MHz runs until
* 4 us and IN is then quiet. With SEL low, TE is high from 6 us (after bpref's start delay) to 24 us:
* section A oscillates and the counter counts it against A's window (about 14 us to DONE at typical). TE
* falls (which clears the counter), SEL rises at 25 us, the tester sets B's window, and TE is high again
* from 26 us to 46 us: section B is counted (about 18 us to DONE). The deck reads
* COUNT, PASS and DONE just before each TE fall and prints, for each section, its count, its pass, its
* counted frequency 256 MHz / COUNT and that frequency's error against the section's own AC centre.
.include cells/cisquad4.spice
.include benches/fixture.spice
.param iref=10u pdstart=0 ttea=6u tenda=24u tselb=25u tteb=26u tend=46u
* pass windows: floor(244 MHz / f) .. floor(270 MHz / f) at each section's design centre, the window that
* CISQUAD's 122..135 is at 2.0 MHz
.param wla={floor(244e6/2.391e6)} wha={floor(270e6/2.391e6)} wlb={floor(244e6/1.673e6)} whb={floor(270e6/1.673e6)}
.csparam tenda_s = {tenda}
.csparam tend_s = {tend}
.csparam vddd_v = {vddd}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 {ttea} 0 {ttea+2n} {vdd} {tenda} {vdd} {tenda+2n} 0 {tteb} 0 {tteb+2n} {vdd})
vsel sel 0 pwl(0 0 {tselb} 0 {tselb+2n} {vdd})
* the tone stops at 4 us: a second sine of opposite sign from then on, a whole number of periods later
vsrc src mid dc {vmid} ac 1 sin({vmid} 25m 2meg)
vstop mid 0 dc 0 sin(0 25m 2meg 4u 0 180)
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

* REFERENCE CLOCK AND WINDOWS
* 16 MHz with 1.5 ns edges on the counter's supply
vclk clk 0 pulse(0 {vddd} 0 1.5n 1.5n 29.75n 62.5n)
* window bit k = floor(w/2^k) - 2 floor(w/2^(k+1)), A's until SEL rises, then B's
.func wbit(w, k) {floor(w/2^k) - 2*floor(w/2^(k+1))}
vwl9 wl9 0 pwl(0 {vddd*wbit(wla,9)} {tselb} {vddd*wbit(wla,9)} {tselb+2n} {vddd*wbit(wlb,9)})
vwl8 wl8 0 pwl(0 {vddd*wbit(wla,8)} {tselb} {vddd*wbit(wla,8)} {tselb+2n} {vddd*wbit(wlb,8)})
vwl7 wl7 0 pwl(0 {vddd*wbit(wla,7)} {tselb} {vddd*wbit(wla,7)} {tselb+2n} {vddd*wbit(wlb,7)})
vwl6 wl6 0 pwl(0 {vddd*wbit(wla,6)} {tselb} {vddd*wbit(wla,6)} {tselb+2n} {vddd*wbit(wlb,6)})
vwl5 wl5 0 pwl(0 {vddd*wbit(wla,5)} {tselb} {vddd*wbit(wla,5)} {tselb+2n} {vddd*wbit(wlb,5)})
vwl4 wl4 0 pwl(0 {vddd*wbit(wla,4)} {tselb} {vddd*wbit(wla,4)} {tselb+2n} {vddd*wbit(wlb,4)})
vwl3 wl3 0 pwl(0 {vddd*wbit(wla,3)} {tselb} {vddd*wbit(wla,3)} {tselb+2n} {vddd*wbit(wlb,3)})
vwl2 wl2 0 pwl(0 {vddd*wbit(wla,2)} {tselb} {vddd*wbit(wla,2)} {tselb+2n} {vddd*wbit(wlb,2)})
vwl1 wl1 0 pwl(0 {vddd*wbit(wla,1)} {tselb} {vddd*wbit(wla,1)} {tselb+2n} {vddd*wbit(wlb,1)})
vwl0 wl0 0 pwl(0 {vddd*wbit(wla,0)} {tselb} {vddd*wbit(wla,0)} {tselb+2n} {vddd*wbit(wlb,0)})
vwh9 wh9 0 pwl(0 {vddd*wbit(wha,9)} {tselb} {vddd*wbit(wha,9)} {tselb+2n} {vddd*wbit(whb,9)})
vwh8 wh8 0 pwl(0 {vddd*wbit(wha,8)} {tselb} {vddd*wbit(wha,8)} {tselb+2n} {vddd*wbit(whb,8)})
vwh7 wh7 0 pwl(0 {vddd*wbit(wha,7)} {tselb} {vddd*wbit(wha,7)} {tselb+2n} {vddd*wbit(whb,7)})
vwh6 wh6 0 pwl(0 {vddd*wbit(wha,6)} {tselb} {vddd*wbit(wha,6)} {tselb+2n} {vddd*wbit(whb,6)})
vwh5 wh5 0 pwl(0 {vddd*wbit(wha,5)} {tselb} {vddd*wbit(wha,5)} {tselb+2n} {vddd*wbit(whb,5)})
vwh4 wh4 0 pwl(0 {vddd*wbit(wha,4)} {tselb} {vddd*wbit(wha,4)} {tselb+2n} {vddd*wbit(whb,4)})
vwh3 wh3 0 pwl(0 {vddd*wbit(wha,3)} {tselb} {vddd*wbit(wha,3)} {tselb+2n} {vddd*wbit(whb,3)})
vwh2 wh2 0 pwl(0 {vddd*wbit(wha,2)} {tselb} {vddd*wbit(wha,2)} {tselb+2n} {vddd*wbit(whb,2)})
vwh1 wh1 0 pwl(0 {vddd*wbit(wha,1)} {tselb} {vddd*wbit(wha,1)} {tselb+2n} {vddd*wbit(whb,1)})
vwh0 wh0 0 pwl(0 {vddd*wbit(wha,0)} {tselb} {vddd*wbit(wha,0)} {tselb+2n} {vddd*wbit(whb,0)})

* COUNTER THROUGH D_COSIM, as in CISQUAD's selftest bench. The transient steps at most 4 ns (CISQUAD's
* bench 2 ns): the trapezoidal rule's phase error is then under 0.05% of a 2.4 MHz period, and a SLICE edge
* lands within a tenth of a CLK cycle.
aina [slice te pd] [d_slice d_te d_pd] in_vdda
aind [clk wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 wh9 wh8 wh7 wh6 wh5 wh4 wh3 wh2 wh1 wh0]
+    [d_clk d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+     d_wh9 d_wh8 d_wh7 d_wh6 d_wh5 d_wh4 d_wh3 d_wh2 d_wh1 d_wh0] in_vddd
.model in_vdda adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model in_vddd adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
acnt [d_clk d_slice d_te d_pd d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+     d_wh9 d_wh8 d_wh7 d_wh6 d_wh5 d_wh4 d_wh3 d_wh2 d_wh1 d_wh0]
+    [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done] selftest
.model selftest d_cosim(simulation="$ROOT/build/cosim/selftest_cosim.so" delay=100p)
aout [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done]
+    [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pass done] out_vddd
.model out_vddd dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

.control
set num_threads=1
* vectors used after later analyses live in the constants plot
let iset = 10e-6
let step = 0
let fc = 0
let fa = 0
let fb = 0
let tread = 0

* TRIM: the cascade's centre, the geometric mean of its -3 dB edges from IN to BP, to 2.0 MHz; the centre
* goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/fc)^1.8
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 200 300k 15meg
  let gain_db = db(v(bp)/v(in))
  meas ac x_max max gain_db
  let drop_db = gain_db - x_max
  meas ac x_lo when drop_db=-3.0103 rise=1
  meas ac x_hi when drop_db=-3.0103 fall=last
  let iset = iset * (2e6/sqrt(x_lo*x_hi))^1.8
  let step = step + 1
end
alterparam iref = $&iset
reset
ac dec 400 300k 15meg
let gain_db = db(v(bp)/v(in))
meas ac x_max max gain_db
let drop_db = gain_db - x_max
meas ac x_lo when drop_db=-3.0103 rise=1
meas ac x_hi when drop_db=-3.0103 fall=last
let fc = sqrt(x_lo*x_hi)
* each section's own centre: where its own BP is in phase with its own input
meas ac x_fa when vp(bp_a)=0
let pb = vp(bp) - vp(bp_a)
meas ac x_fb when pb=0
let fa = x_fa
let fb = x_fb

* BOTH SECTIONS IN TURN, FROM POWER-DOWN
alterparam pdstart = 1
reset
save v(slice) v(te) v(sel) v(done) v(pass) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
set tstop = $&tend_s
tran 2n $tstop 0 4n
* COUNT, PASS and DONE 20 ns before each TE fall (the end of the run for B)
let tread = tenda_s - 20n
set tr = $&tread
meas tran x_a0 find v(c0) at=$tr
meas tran x_a1 find v(c1) at=$tr
meas tran x_a2 find v(c2) at=$tr
meas tran x_a3 find v(c3) at=$tr
meas tran x_a4 find v(c4) at=$tr
meas tran x_a5 find v(c5) at=$tr
meas tran x_a6 find v(c6) at=$tr
meas tran x_a7 find v(c7) at=$tr
meas tran x_a8 find v(c8) at=$tr
meas tran x_a9 find v(c9) at=$tr
meas tran x_apass find v(pass) at=$tr
meas tran x_adone find v(done) at=$tr
let tread = tend_s - 20n
set tr = $&tread
meas tran x_b0 find v(c0) at=$tr
meas tran x_b1 find v(c1) at=$tr
meas tran x_b2 find v(c2) at=$tr
meas tran x_b3 find v(c3) at=$tr
meas tran x_b4 find v(c4) at=$tr
meas tran x_b5 find v(c5) at=$tr
meas tran x_b6 find v(c6) at=$tr
meas tran x_b7 find v(c7) at=$tr
meas tran x_b8 find v(c8) at=$tr
meas tran x_b9 find v(c9) at=$tr
meas tran x_bpass find v(pass) at=$tr
meas tran x_bdone find v(done) at=$tr
let half = vddd_v/2
let count_a = (x_a0 gt half) + 2*(x_a1 gt half) + 4*(x_a2 gt half) + 8*(x_a3 gt half) + 16*(x_a4 gt half) + 32*(x_a5 gt half) + 64*(x_a6 gt half) + 128*(x_a7 gt half) + 256*(x_a8 gt half) + 512*(x_a9 gt half)
let count_b = (x_b0 gt half) + 2*(x_b1 gt half) + 4*(x_b2 gt half) + 8*(x_b3 gt half) + 16*(x_b4 gt half) + 32*(x_b5 gt half) + 64*(x_b6 gt half) + 128*(x_b7 gt half) + 256*(x_b8 gt half) + 512*(x_b9 gt half)
let pass_a = (x_apass gt half) * (x_adone gt half)
let pass_b = (x_bpass gt half) * (x_bdone gt half)
let pass_ab = pass_a * pass_b
* counted frequency and its error against the section's own AC centre; no count reads -100%
let fcount_a = 256e6/(count_a + (count_a eq 0))
let fcount_b = 256e6/(count_b + (count_b eq 0))
let err_a_pct = (count_a gt 0)*(fcount_a/fa - 1)*100 - (count_a eq 0)*100
let err_b_pct = (count_b gt 0)*(fcount_b/fb - 1)*100 - (count_b eq 0)*100
let iref_ua = iset*1e6
let fc_mhz = fc/1e6
let fa_mhz = fa/1e6
let fb_mhz = fb/1e6
echo "iref_ua = $&iref_ua"
echo "fc_mhz = $&fc_mhz"
echo "fa_mhz = $&fa_mhz"
echo "fb_mhz = $&fb_mhz"
echo "count_a = $&count_a"
echo "count_b = $&count_b"
echo "pass_a = $&pass_a"
echo "pass_b = $&pass_b"
echo "pass_ab = $&pass_ab"
echo "err_a_pct = $&err_a_pct"
echo "err_b_pct = $&err_b_pct"
.endc
.end
