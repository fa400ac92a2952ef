cisquad whole circuit: filter mode, then test mode read by the self-test counter
* IREF is trimmed by AC for a 2.0 MHz centre. The transient starts powered down, PD falls at 1 us, a
* 50 mV tone at the centre runs until about 6 us (a whole number of periods), IN is then quiet for 5 us,
* and TE rises. The counter (rtl/selftest.sv, built by `make cosim`) runs through d_cosim with the
* window 122..135. cisquad.post takes pass, count, track_err_pct, osc_mv and osc_settle_us.
.include cells/cisquad.spice
.include benches/fixture.spice
.param ftrim=2meg iref=10u ftone=2meg pdstart=0 tquiet=6u tte=11u
* pass window 122..135 counts at 2.0 MHz, scaled with the trim's target
.param win_lo={floor(244e6/ftrim)} win_hi={floor(270e6/ftrim)}
.csparam ftrim_hz = {ftrim}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
* the second sine cancels the first from tquiet on, a whole number of periods later
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 pwl(0 0 {tte} 0 {tte+2n} {vdd})
vsrc src mid dc {vmid} ac 1 sin({vmid} 50m {ftone})
vstop mid 0 dc 0 sin(0 50m {ftone} {tquiet} 0 180)
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

* REFERENCE CLOCK AND WINDOW
* 16 MHz with 1.5 ns edges on the counter's supply
vclk clk 0 pulse(0 {vddd} 0 1.5n 1.5n 29.75n 62.5n)
* pass window as DC levels, bit k = floor(w/2^k) - 2 floor(w/2^(k+1))
vwl9 wl9 0 {vddd*(floor(win_lo/512)-2*floor(win_lo/1024))}
vwl8 wl8 0 {vddd*(floor(win_lo/256)-2*floor(win_lo/512))}
vwl7 wl7 0 {vddd*(floor(win_lo/128)-2*floor(win_lo/256))}
vwl6 wl6 0 {vddd*(floor(win_lo/64)-2*floor(win_lo/128))}
vwl5 wl5 0 {vddd*(floor(win_lo/32)-2*floor(win_lo/64))}
vwl4 wl4 0 {vddd*(floor(win_lo/16)-2*floor(win_lo/32))}
vwl3 wl3 0 {vddd*(floor(win_lo/8)-2*floor(win_lo/16))}
vwl2 wl2 0 {vddd*(floor(win_lo/4)-2*floor(win_lo/8))}
vwl1 wl1 0 {vddd*(floor(win_lo/2)-2*floor(win_lo/4))}
vwl0 wl0 0 {vddd*(floor(win_lo/1)-2*floor(win_lo/2))}
vwh9 wh9 0 {vddd*(floor(win_hi/512)-2*floor(win_hi/1024))}
vwh8 wh8 0 {vddd*(floor(win_hi/256)-2*floor(win_hi/512))}
vwh7 wh7 0 {vddd*(floor(win_hi/128)-2*floor(win_hi/256))}
vwh6 wh6 0 {vddd*(floor(win_hi/64)-2*floor(win_hi/128))}
vwh5 wh5 0 {vddd*(floor(win_hi/32)-2*floor(win_hi/64))}
vwh4 wh4 0 {vddd*(floor(win_hi/16)-2*floor(win_hi/32))}
vwh3 wh3 0 {vddd*(floor(win_hi/8)-2*floor(win_hi/16))}
vwh2 wh2 0 {vddd*(floor(win_hi/4)-2*floor(win_hi/8))}
vwh1 wh1 0 {vddd*(floor(win_hi/2)-2*floor(win_hi/4))}
vwh0 wh0 0 {vddd*(floor(win_hi/1)-2*floor(win_hi/2))}

* COUNTER THROUGH D_COSIM
* Every bridge delay is set, since XSPICE defaults to 1 ns.
* SLICE, TE, PD are VDDA logic; CLK and the window are on the counter's supply
aina [slice te pd] [d_slice d_te d_pd] in_vdda
aind [clk wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 wh9 wh8 wh7 wh6 wh5 wh4 wh3 wh2 wh1 wh0]
+    [d_clk d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+     d_wh9 d_wh8 d_wh7 d_wh6 d_wh5 d_wh4 d_wh3 d_wh2 d_wh1 d_wh0] in_vddd
.model in_vdda adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model in_vddd adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
* input vector: CLK SLICE TE PD WIN_LO[9:0] WIN_HI[9:0]; output vector: COUNT[9:0] PASS DONE
acnt [d_clk d_slice d_te d_pd d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+     d_wh9 d_wh8 d_wh7 d_wh6 d_wh5 d_wh4 d_wh3 d_wh2 d_wh1 d_wh0]
+    [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done] selftest
.model selftest d_cosim(simulation="$ROOT/build/cosim/selftest_cosim.so" delay=100p)
aout [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done]
+    [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pass done] out_vddd
.model out_vddd dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)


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
ac dec 400 300k 15meg
set wr_singlescale
set wr_vecnames
wrdata selftest_ac.txt vm(bp)
meas ac x_fc when vp(bp)=0
set tone_hz = $&x_fc

* TIMELINE
* tone until a whole period near 6 us, then 5 us quiet before TE
let periods = floor(6e-6*x_fc + 0.5)
let quiet_s = periods/x_fc
let te_s = quiet_s + 5e-6
set quiet = $&quiet_s
set te_at = $&te_s
alterparam ftone = $tone_hz
alterparam tquiet = $quiet
alterparam tte = $te_at
alterparam pdstart = 1
reset

* WHOLE RUN
save v(bp) v(xdut.vcm) v(slice) v(te) v(done) v(pass) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(vdda) v(vddd)
tran 1n 40u 0 2n
wrdata selftest_tran.txt v(bp) v(xdut.vcm) v(slice) v(te) v(done) v(pass) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(vdda) v(vddd)
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
