counter through d_cosim on the slicer, 2.0 MHz tone
.include benches/fixture.spice
* Own bench (no locked row): the slicer on a bench sine (40 mV peak, 2.0 MHz, 1 kohm source) and the
* self-test counter (rtl/selftest.sv, built by `make cosim`) through d_cosim. TE rises at 1 us.
* Prints count, pass, done (bridged outputs at the end), f_slice_mhz from SLICE's own crossings (rising
* edges 9 to 25, the periods the counter times) and count_ref = 256 MHz / f_slice.
.param famp=2.0e6 amp=40m rsrc=1k win_lo=122 win_hi=135 tstop=15u
vdd  vdd  0 {vdd}
vdd_d vddd 0 {vddd}

* ---- analog: slicer with its stand-ins (VCM source, VBN fixture of 2.5 uA into a unit-sink diode)
vcm  vcm 0 {vmid}
ib   vdd vbn 2.5u
xbd  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBK from the test-mode reference, as in the whole circuit
xk   vbk pd vbn vdd 0 kref
vs   s 0 sin({vmid} {amp} {famp})
rs   s bp {rsrc}
xsl  bp vcm slice te pd vbn vbk vdd 0 slicer
* TE and PD: VDDA logic with 2 ns edges
vte  te 0 pwl(0 0 1u 0 1.002u {vdd})
vpd  pd 0 0
* 16 MHz reference with 1.5 ns edges, on the counter's supply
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

* ---- digital: bridges in, the counter, bridges out (every delay set: XSPICE defaults to 1 ns)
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

.tran 0.5n {tstop}
.control
set num_threads=1
save v(slice) v(vcm) v(vddd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(pass) v(done)
run
* outputs at the end, read as logic against half the counter's supply
let n = length(time) - 1
let half = v(vddd)[n]/2
let count = 0
let k = 0
foreach b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  let count = count + (v($b)[n] gt half)*2^k
  let k = k + 1
end
let pass_q = v(pass)[n] gt half
let done_q = v(done)[n] gt half
* SLICE's own crossings of mid-rail, rising edges 9 and 25: the 16 periods the counter times
let o = v(slice) - v(vcm)
meas tran t9 when o=0 rise=9
meas tran t25 when o=0 rise=25
let f_slice_mhz = 16/(t25 - t9)/1e6
let count_ref = 256/f_slice_mhz
echo "count = $&count"
echo "pass = $&pass_q"
echo "done = $&done_q"
echo "f_slice_mhz = $&f_slice_mhz"
echo "count_ref = $&count_ref"
.endc
.end
