vdga_core in the biquad: filter f0, Q and test-mode start-up
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench. The core with C1, C2 (cap_mim_m3_1, 10 pF), R1 = 32 kohm (BP-VCM) and R2 = 8 kohm (HP-VCM)
* (res_high_po), IN from 1 kohm, BP, LP, HP each loaded by an nfet_01v8 W=5 L=0.5 gate.
* AC: f0_mhz and q of BP/IN at IREF = 10 uA (f0 = sqrt(flo fhi), q = f0/(fhi - flo), -3 dB points); then IREF trimmed to f0 = 2.0 MHz (4 secant steps in
* log IREF): iref_2mhz_ua, q_2mhz. Transient at the trimmed IREF: filter mode with a 20 ns kick at IN,
* TE rises at 1 us; fosc_mhz from the BP zero crossings over 2 periods once BP first passes 8 mV (small
* amplitude, before clipping); bp_growth = BP peak-to-peak over 4-5 us against 2-3 us (above 1: it starts).
.param iref=10u te_on=0
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vsrc src 0 dc {vmid} ac 1 pulse({vmid} {vmid+0.05} 0.1u 1n 1n 20n 1)
rsrc src in 1k
vte te 0 pwl(0 0 1u 0 1.001u {te_on*vdd})
xdut in p w bp lp hp vcm vbn 0 te 0 vdda 0 vdga
xc1 bp 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc2 lp 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* 32.0 and 8.0 kohm at typical (res_high_po, w = 1)
xr1 bp vcm 0 sky130_fd_pr__res_high_po w=1 l=97.35
xr2 hp vcm 0 sky130_fd_pr__res_high_po w=1 l=23.46
xlbp 0 bp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xllp 0 lp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlhp 0 hp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.control
set num_threads=1
ac dec 400 200k 20meg
meas ac pk max vm(bp)
let lvl = pk/sqrt(2)
meas ac flo when vm(bp)=lvl rise=1
meas ac fhi when vm(bp)=lvl fall=1
let f0 = sqrt(flo*fhi)
let f0m = f0/1e6
let qq = f0/(fhi-flo)
echo "f0_mhz = $&f0m"
echo "q = $&qq"
let ir = 10e-6
set sf = $&f0
set sir = $&ir
repeat 4
  let ir = $sir*(2e6/$sf)^(1/0.8)
  set sir = $&ir
  alterparam iref = $sir
  reset
  ac dec 400 200k 20meg
  meas ac pk max vm(bp)
  let lvl = pk/sqrt(2)
  meas ac flo when vm(bp)=lvl rise=1
  meas ac fhi when vm(bp)=lvl fall=1
  let f0 = sqrt(flo*fhi)
  set sf = $&f0
end
let qq = f0/(fhi-flo)
let iru = $sir*1e6
let f0m = f0/1e6
echo "iref_2mhz_ua = $&iru"
echo "f0_2mhz_mhz = $&f0m"
echo "q_2mhz = $&qq"
alterparam te_on = 1
reset
tran 2n 12u 0 2n
let vbp = v(bp) - v(vcm)
meas tran ta when vbp=0.008 rise=1 from=1.5u
meas tran t1 when vbp=0 rise=1 from=ta
meas tran t3 when vbp=0 rise=3 from=ta
meas tran ppa pp vbp from=2u to=3u
meas tran ppb pp vbp from=4u to=5u
let fo = 2/(t3-t1)/1e6
let gr = ppb/ppa
echo "fosc_mhz = $&fo"
echo "bp_growth = $&gr"
wrdata core_filter_tran.txt v(bp) v(lp) v(w) v(p)
.endc
.end
