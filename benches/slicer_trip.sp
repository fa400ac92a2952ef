slicer trip points against the test-mode reference
.include benches/fixture.spice
* Own bench: the slicer on, VBK from kref (I_K = VDDA/(2 R_K)), VBN from IREF/4 into a unit-sink diode
* (iref: about 6 uA at the 1.5 MHz trim at fast, 21.5 uA at the 2.5 MHz trim at ss, 1.62 V, 85 C). BP is a
* slow triangle about VCM, +-40 mV in 20 us (8 mV/us: a 70 ns delay reads 0.6 mV). Prints trip_hi_mv and
* trip_lo_mv, BP - VCM where SLICE crosses VDDA/2 going up and going down (second period: after 25 and 15 us), hyst_mv, half
* their difference, and trip_mid_mv, their mid-point.
.param iref=10u
vdd  vdd  0 {vdd}
vcm  vcm 0 {vmid}
vh   half 0 {vdd/2}
ib   vdd vbn {iref/4}
xbd  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vte  te 0 {vdd}
vpd  pd 0 0
xk   vbk pd vbn vdd 0 kref
vbp  bp 0 pwl(0 {vmid} 5u {vmid-0.04} 15u {vmid+0.04} 25u {vmid-0.04} 35u {vmid+0.04} 45u {vmid-0.04})
x1   bp vcm slice te pd vbn vbk vdd 0 slicer
c1   slice 0 10f
.tran 10n 45u
.control
set num_threads=1
save v(bp) v(vcm) v(slice) v(half)
run
let o = v(slice) - v(half)
let d = v(bp) - v(vcm)
meas tran tu when o=0 rise=1 td=25u
meas tran td when o=0 fall=1 td=15u
meas tran du find d at=$&tu
meas tran dd find d at=$&td
let trip_hi = 1000*du
let trip_lo = 1000*dd
let hyst = (trip_hi - trip_lo)/2
let mid = (trip_hi + trip_lo)/2
echo "trip_hi_mv = $&trip_hi"
echo "trip_lo_mv = $&trip_lo"
echo "hyst_mv = $&hyst"
echo "trip_mid_mv = $&mid"
.endc
.end
