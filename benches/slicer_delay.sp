slicer delay against amplitude
.include benches/fixture.spice
* Own bench (no locked row): the slicer on at 2.0 MHz, 25 mV and 60 mV peak, each from its own supply.
* Prints delay_25mv_ns, delay_60mv_ns (BP rising through VCM to SLICE rising through VDDA/2, mean of
* 8 cycles), their difference delay_shift_ns, the falling-edge delays, and each copy's supply current.
* famp may be set from 1.5 to 2.5 MHz (signoff sim ... --at famp=1.5e6).
.param famp=2.0e6 rsrc=1k
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd  vdd  0 {vdd}
* VCM stand-in and VBN fixture (2.5 uA into a unit-sink diode)
vcm  vcm 0 {vmid}
ib   vdd vbn 2.5u
xbd  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBK from the test-mode reference, as in the whole circuit
xk   vbk pd vbn vdd 0 kref
vte  te 0 {vdd}
vpd  pd 0 0
* BP from a small source resistance
vs1  s1 0 sin({vmid} 25m {famp})
r1   s1 bp1 {rsrc}
vs2  s2 0 sin({vmid} 60m {famp})
r2   s2 bp2 {rsrc}
x1   bp1 vcm slice1 te pd vbn vbk vdd1 0 slicer
x2   bp2 vcm slice2 te pd vbn vbk vdd2 0 slicer
* next-stage load on SLICE: a counter input and its wire
c1   slice1 0 10f
c2   slice2 0 10f
.tran 0.1n {14/famp}
.control
set num_threads=1
save v(bp1) v(bp2) v(slice1) v(slice2) v(vcm) i(vdd1) i(vdd2)
run
let d1 = v(bp1) - v(vcm)
let d2 = v(bp2) - v(vcm)
let thr = v(vcm)
let o1 = v(slice1) - thr
let o2 = v(slice2) - thr
* mean of 8 delays, cycles 5 to 12; each output edge is the first after its input edge
let sr1 = 0
let sr2 = 0
let sf1 = 0
let sf2 = 0
let n = 5
while n <= 12
  meas tran ti1 when d1=0 rise=$&n
  meas tran to1 when o1=0 rise=1 td=$&ti1
  meas tran ti2 when d2=0 rise=$&n
  meas tran to2 when o2=0 rise=1 td=$&ti2
  meas tran fi1 when d1=0 fall=$&n
  meas tran fo1 when o1=0 fall=1 td=$&fi1
  meas tran fi2 when d2=0 fall=$&n
  meas tran fo2 when o2=0 fall=1 td=$&fi2
  let sr1 = sr1 + to1 - ti1
  let sr2 = sr2 + to2 - ti2
  let sf1 = sf1 + fo1 - fi1
  let sf2 = sf2 + fo2 - fi2
  let n = n + 1
end
let delay_25 = sr1/8*1e9
let delay_60 = sr2/8*1e9
let shift = delay_25 - delay_60
let fdelay_25 = sf1/8*1e9
let fdelay_60 = sf2/8*1e9
* supply current over the last 10 periods
let tend = time[length(time)-1]
let tbeg = tend*4/14
meas tran i1 avg i(vdd1) from=$&tbeg to=$&tend
meas tran i2 avg i(vdd2) from=$&tbeg to=$&tend
let i1_ua = -i1*1e6
let i2_ua = -i2*1e6
echo "delay_25mv_ns = $&delay_25"
echo "delay_60mv_ns = $&delay_60"
echo "delay_shift_ns = $&shift"
echo "fall_delay_25mv_ns = $&fdelay_25"
echo "fall_delay_60mv_ns = $&fdelay_60"
echo "i_25mv_ua = $&i1_ua"
echo "i_60mv_ua = $&i2_ua"
.endc
.end
