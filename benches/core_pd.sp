vdga_core power-down
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench (DR-6): PD high from t = 0 with VBN and VCM at VSS (as bias and vcm give them in PD), IN held at
* VDDA/2 by its source, TE low then high. Core supply current from a transient (pd_ua, mean over 4-5 us),
* and the largest level left on P, W, BP, LP, HP (pd_node_mv), which the clamps must hold at VSS.
vdd vdda 0 {vdd}
vddc vddc 0 {vdd}
vbn vbn 0 0
vcm vcm 0 0
vin in 0 {vmid}
vpd pd 0 {vdd}
vte te 0 pwl(0 0 2u 0 2.01u {vdd})
xdut in p w bp lp hp vcm vbn 0 te pd vddc 0 vdga
.control
set num_threads=1
tran 10n 5u
meas tran ipd avg i(vddc) from=4u to=5u
let ipu = -ipd*1e6
echo "pd_ua = $&ipu"
let vm = vecmax(abs(v(p)))
let vm = max(vm, vecmax(abs(v(w))))
let vm = max(vm, vecmax(abs(v(bp))))
let vm = max(vm, vecmax(abs(v(lp))))
let vm = max(vm, vecmax(abs(v(hp))))
let vmm = vm*1000
echo "pd_node_mv = $&vmm"
.endc
.end
