bias power-down and release
* Prints, in PD (fast transient, t = 1.5 us): pd_i_na (block supply current plus the bench mirror's output
* current into IREF), pd_vpin (pin), pd_vbn, pd_vbnc; after PD falls at 2 us: settle_us, the time for a
* VBNC-cascoded unit sink to come within 1% of its final current, at IREF = 3.2 uA (the slowest end).
* Load: 1.5 pF on VBN and 0.5 pF on VBNC stand in for the gates of the core's unit sinks.
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
ib pg 0 3.2u
xfd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfm pin pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmi pin iref 0
vdb vdd vddb 0
xb iref vbn vbnc pd vddb 0 bias
cbn vbn 0 1.5p
cbc vbnc 0 0.5p
xu1 d1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1c o1 vbnc d1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vo1 o1 0 {vdd/2}
.control
set num_threads=1
save i(vdb) i(vmi) i(vo1) v(iref) v(vbn) v(vbnc)
tran 2n 6u
let ipd = 1e9*(i(vdb) + i(vmi))
meas tran pd_i_na find ipd at=1.5u
meas tran pd_vpin find v(iref) at=1.5u
meas tran pd_vbn find v(vbn) at=1.5u
meas tran pd_vbnc find v(vbnc) at=1.5u
let iu = -i(vo1)
meas tran ifin find iu at=6u
let err = abs(iu/ifin - 1)
meas tran tset when err=0.01 cross=LAST
let ts = (tset - 2.01e-6)*1e6
if ts > 0
  echo "settle_us = $&ts"
end
.endc
.end
