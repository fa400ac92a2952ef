cisquad4 whole cascade: a change of SEL while TE is high leaves COUNT, PASS and DONE as they would have been
* IREF is trimmed by AC so that the cascade's centre is 2.0 MHz. Two transients, each from power-down with PD
* falling at 1 us, a 25 mV tone at 2.0 MHz until 4 us and TE high from 6 us to the end with SEL low, so that
* section A is counted against its window. In the first SEL stays low; in the second SEL rises at 12 us,
* mid-count (A's DONE comes about 14 us after TE). The SEL latch holds while TE is high, so section B must
* stay a filter and A's count must run on as if SEL had not moved: the deck reads COUNT, PASS and DONE at
* 29.9 us in each and prints sel_hold = 1 when DONE is high in both and all three agree (C-2). A SEL that
* reached the sections mid-count would stop A, start B and mix the two in one count.
.include cells/cisquad4.spice
.include benches/fixture.spice
.param iref=10u pdstart=0 tselb=1 tend=30u
* pass windows: floor(244 MHz / f) .. floor(270 MHz / f) at each section's design centre, the window that
* CISQUAD's 122..135 is at 2.0 MHz
.param wla={floor(244e6/2.391e6)} wha={floor(270e6/2.391e6)} wlb={floor(244e6/1.673e6)} whb={floor(270e6/1.673e6)}
.csparam vddd_v = {vddd}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 6u 0 6.002u {vdd})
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
* window bit k = floor(w/2^k) - 2 floor(w/2^(k+1)), A's throughout
.func wbit(w, k) {floor(w/2^k) - 2*floor(w/2^(k+1))}
vwl9 wl9 0 {vddd*wbit(wla,9)}
vwl8 wl8 0 {vddd*wbit(wla,8)}
vwl7 wl7 0 {vddd*wbit(wla,7)}
vwl6 wl6 0 {vddd*wbit(wla,6)}
vwl5 wl5 0 {vddd*wbit(wla,5)}
vwl4 wl4 0 {vddd*wbit(wla,4)}
vwl3 wl3 0 {vddd*wbit(wla,3)}
vwl2 wl2 0 {vddd*wbit(wla,2)}
vwl1 wl1 0 {vddd*wbit(wla,1)}
vwl0 wl0 0 {vddd*wbit(wla,0)}
vwh9 wh9 0 {vddd*wbit(wha,9)}
vwh8 wh8 0 {vddd*wbit(wha,8)}
vwh7 wh7 0 {vddd*wbit(wha,7)}
vwh6 wh6 0 {vddd*wbit(wha,6)}
vwh5 wh5 0 {vddd*wbit(wha,5)}
vwh4 wh4 0 {vddd*wbit(wha,4)}
vwh3 wh3 0 {vddd*wbit(wha,3)}
vwh2 wh2 0 {vddd*wbit(wha,2)}
vwh1 wh1 0 {vddd*wbit(wha,1)}
vwh0 wh0 0 {vddd*wbit(wha,0)}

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
let res = vector(24)
let k = 0
let run = 0

* TRIM: the cascade's centre, the geometric mean of its -3 dB edges from IN to BP, to 2.0 MHz; the centre
* goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/fc)^1.8
let iset = 10e-6
let step = 0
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

* TWO RUNS FROM POWER-DOWN: SEL still, then SEL rising at 12 us with TE high
alterparam pdstart = 1
save v(te) v(sel) v(done) v(pass) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
while run < 2
  if run eq 1
    alterparam tselb = 12u
  end
  reset
  tran 2n 30u 0 4n
  set tr = 29.9u
  meas tran x_c0 find v(c0) at=$tr
  meas tran x_c1 find v(c1) at=$tr
  meas tran x_c2 find v(c2) at=$tr
  meas tran x_c3 find v(c3) at=$tr
  meas tran x_c4 find v(c4) at=$tr
  meas tran x_c5 find v(c5) at=$tr
  meas tran x_c6 find v(c6) at=$tr
  meas tran x_c7 find v(c7) at=$tr
  meas tran x_c8 find v(c8) at=$tr
  meas tran x_c9 find v(c9) at=$tr
  meas tran x_pass find v(pass) at=$tr
  meas tran x_done find v(done) at=$tr
  let half = vddd_v/2
  let k = 3*run
  let res[k] = (x_c0 gt half) + 2*(x_c1 gt half) + 4*(x_c2 gt half) + 8*(x_c3 gt half) + 16*(x_c4 gt half) + 32*(x_c5 gt half) + 64*(x_c6 gt half) + 128*(x_c7 gt half) + 256*(x_c8 gt half) + 512*(x_c9 gt half)
  let res[k+1] = x_pass gt half
  let res[k+2] = x_done gt half
  let run = run + 1
end
let count_still = res[0]
let count_moved = res[3]
let pass_still = res[1]
let pass_moved = res[4]
let done_both = res[2]*res[5]
let sel_hold = done_both * (count_moved eq count_still) * (pass_moved eq pass_still)
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
echo "count_still = $&count_still"
echo "count_moved = $&count_moved"
echo "pass_still = $&pass_still"
echo "pass_moved = $&pass_moved"
echo "sel_hold = $&sel_hold"
.endc
.end
