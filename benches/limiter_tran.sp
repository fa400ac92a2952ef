limiter at 2 MHz
.include benches/fixture.spice
* BP = REF + A cos(wt), f = 2 MHz, limiter on, REF held at VDDA/2, IREF = 10 uA (iref). Over periods 4 to 6,
* for A = 30, 45 and 60 mV: g_tran_us_aXX, the in-phase fundamental conductance (compare limiter_df's
* n_us_aXX), lag_deg_aXX, the phase lag of the fundamental clamp current (its quadrature part pulls the
* oscillator frequency; the linear part, the pin capacitance measured at A = 5 mV inside the dead zone, is
* taken off first), and cyc_pct_aXX, the largest difference between one period's fundamental and the mean
* of the three (a period-to-period pattern of the clamp).
.param amp=0.045 fosc=2e6 iref=10u
vdd vdd 0 {vdd}
vpd pd 0 0
vte te 0 {vdd}
ib vdd vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBK from the test-mode reference, held on
vkon kon 0 {vdd}
vkoff koff 0 0
xk vbk koff vbn vdd 0 kref
vref ref 0 {vmid}
vbp bp ref sin(0 {amp} {fosc} 0 0 90)
vdl vdd vddl 0
xl bp ref te pd vbk vddl 0 limiter
.control
set num_threads=1
save i(vbp)
let gq0 = 0
foreach amv 5 30 45 60
  alterparam amp = $amv/1000
  reset
  tran 0.5n 3u 1.5u 0.5n
  linearize
  let a = $amv/1000
  let w = 2*pi*2e6
  let ic = -i(vbp)
  let ph = w*(time - 1.5e-6)
  let np = floor((length(time) - 1)/3)
  let icc = ic*cos(ph)
  let ics = ic*sin(ph)
  let gi = 2*mean(icc[0,3*np - 1])/a
  let gq = 2*mean(ics[0,3*np - 1])/a
  if $amv = 5
    let const.gq0 = gq
  else
    let g_tran_us = 1e6*gi
    let lag_deg = 180/pi*atan((gq - const.gq0)/gi)
    echo "g_tran_us_a$amv = $&g_tran_us"
    echo "lag_deg_a$amv = $&lag_deg"
    let c1 = mean(icc[0,np - 1])
    let c2 = mean(icc[np,2*np - 1])
    let c3 = mean(icc[2*np,3*np - 1])
    let cm = (c1 + c2 + c3)/3
    let dmax = max(abs(c1 - cm), max(abs(c2 - cm), abs(c3 - cm)))
    let cyc_pct = 100*dmax/cm
    echo "cyc_pct_a$amv = $&cyc_pct"
  end
  destroy all
end
.endc
.end
