vdga_core test-mode excess gain from gm ratios
.include cells/vdga.spice
.include benches/fixture.spice
* Own row: excess = beta - (gmQ + gmX)/gmA with P tied to W, the net negative conductance at BP over gmA.
* The oscillation must grow from the slicer's 8 mV hysteresis to the clamp within the 8 ignored edges
* (4 us at 2 MHz): excess of 0.045 at least. 1 kHz small signal, IREF 10.7 uA (2.0 MHz at typical); gmX's tails on VBN.
.param iref=10.7u te_on=1
vdd vdda 0 {vdd}
vte te 0 {vdd*te_on}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 dc {vmid} ac 0
vin in 0 dc {vmid} ac 0
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid} ac 0
vhp hp 0 dc {vmid}
xdut in p w bp lp hp vcm vbn vbn te 0 vdda 0 vdga
.control
set num_threads=1

* TEST MODE: GMA FROM LP, NET BP CURRENT FROM BP
alter @vlp[acmag]=1
ac lin 1 1k 1k
let gma = -real(i(vbp))
set sgma = $&gma
alter @vlp[acmag]=0
alter @vbp[acmag]=1
ac lin 1 1k 1k
let net = real(i(vbp))
let beta = real(v(w))
let excess = net/$sgma
let gma_us = $sgma*1e6
echo "beta_test = $&beta"
echo "excess = $&excess"
echo "gma_us = $&gma_us"
.endc
.end
