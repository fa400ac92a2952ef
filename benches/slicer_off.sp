slicer off state and BP load
.include benches/fixture.spice
* Own bench (no locked row): three copies, each from its own supply, with a 40 mV, 2.0 MHz tone on BP:
* on (TE = 1, PD = 0), filter mode (TE = 0, VBN and VBK live: the switches alone) and power-down (PD = 1, VBN = VSS
* as the bias block gives it).
* Prints the highest SLICE level and the supply current of the two off copies (transient, 2-6 us),
* the on copy's current, and BP's load capacitance at 2.0 MHz, on and off (AC).
vdd  vdd  0 {vdd}
von  von  0 {vdd}
vte0 vte0 0 {vdd}
vpd1 vpd1 0 {vdd}
* VCM stand-in and VBN fixture (2.5 uA into a unit-sink diode)
vcm  vcm 0 {vmid}
ib   vdd vbn 2.5u
xbd  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi  hi 0 {vdd}
vlo  lo 0 0
* VBK from the test-mode reference: on while PD is low (filter mode too), VSS in power-down, as kref gives it
xk   vbk lo vbn vdd 0 kref
* BP: each copy on its own source, so the AC current is that copy's load
vb1  bp1 0 dc {vmid} ac 1 sin({vmid} 40m 2e6)
vb2  bp2 0 dc {vmid} ac 1 sin({vmid} 40m 2e6)
vb3  bp3 0 dc {vmid} ac 1 sin({vmid} 40m 2e6)
xon  bp1 vcm s_on  hi lo vbn vbk von  0 slicer
xte0 bp2 vcm s_te0 lo lo vbn vbk vte0 0 slicer
xpd  bp3 vcm s_pd  hi hi lo lo vpd1 0 slicer
c1   s_on  0 10f
c2   s_te0 0 10f
c3   s_pd  0 10f
.control
set num_threads=1
save v(s_on) v(s_te0) v(s_pd) i(von) i(vte0) i(vpd1) i(vb1) i(vb2) i(vb3)
tran 1n 6u
meas tran s_te0_max max v(s_te0) from=2u to=6u
meas tran s_pd_max max v(s_pd) from=2u to=6u
meas tran i_on avg i(von) from=2u to=6u
meas tran i_te0 avg i(vte0) from=2u to=6u
meas tran i_pd avg i(vpd1) from=2u to=6u
let slice_te0_mv = s_te0_max*1e3
let slice_pd_mv = s_pd_max*1e3
let i_on_ua = -i_on*1e6
let i_te0_na = -i_te0*1e9
let i_pd_na = -i_pd*1e9
echo "slice_te0_mv = $&slice_te0_mv"
echo "slice_pd_mv = $&slice_pd_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_te0_na = $&i_te0_na"
echo "i_pd_na = $&i_pd_na"
ac lin 1 2e6 2e6
let w = 2*pi*2e6
let c_on_ff = abs(imag(i(vb1)))/w*1e15
let c_te0_ff = abs(imag(i(vb2)))/w*1e15
let c_pd_ff = abs(imag(i(vb3)))/w*1e15
echo "c_bp_on_ff = $&c_on_ff"
echo "c_bp_te0_ff = $&c_te0_ff"
echo "c_bp_pd_ff = $&c_pd_ff"
.endc
.end
