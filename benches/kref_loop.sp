test-mode reference: loop, current and start
.include benches/fixture.spice
* Own bench: kref alone with VBN from IREF/4 into a unit-sink diode (iref, 10 uA; the OTA's tail follows it).
* The OTA holds VR, the top of R_K, at V_K = VDDA/2 with unity feedback, so V(VR)/V(VK) = A/(1 + A); an AC
* current into VK (kref's internal node xk.vk) gives A = H/(1 - H) without opening the loop. Prints pm_deg,
* 180 deg plus A's phase where |A| = 1, ugf_mhz, a0_db (A at 1 kHz), ik_ua (a unit sink on VBK at
* VDS = 0.5 V, near the reference taps' sinks) and t_on_us, from PD falling at 1 us (VBN already up) until a second
* copy's unit sink current stays within 2% of its final value.
.param iref=10u
vdd vdda 0 {vdd}
vpd pd 0 0
vte te 0 {vdd}
vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
ib vdda vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk vbk pd vbn vdda 0 kref
iinj 0 xk.vk dc 0 ac 1u
* a unit sink on VBK
vm m 0 0.5
xs m vbk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a second copy for the start, PD falling at 1 us
xk2 vbk2 pds vbn vdda 0 kref
vm2 m2 0 0.5
xs2 m2 vbk2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
* START: PD falls at 1 us
tran 2n 6u
let isk = -i(vm2)
let ifin = isk[length(isk)-1]
let err = abs(isk/ifin - 1)
meas tran t_last when err=0.02 cross=last
let t_on_us = (t_last - 1e-6)*1e6
set t_on = $&t_on_us
* LOOP AT ITS OPERATING POINT
op
let ik_ua = -i(vm)*1e6
set ik = $&ik_ua
ac dec 40 1k 1g
let h = v(xk.vr)/v(xk.vk)
let a = h/(1 - h)
let adb = db(a)
let aph = 180*cph(a)/pi
meas ac ugf when adb=0
meas ac ph find aph when adb=0
let pm_deg = 180 + ph
let ugf_mhz = ugf/1e6
let a0_db = adb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0_db"
echo "ik_ua = $ik"
echo "t_on_us = $t_on"
.endc
.end
