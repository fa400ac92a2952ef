cisquad4 vcm buffers: each section's loop gain and phase margin at its own load
* C-1: each section has its own vcm divider and buffer, so each buffer's stability is judged at its own
* section's load. Loop as in CISQUAD's vcm_loop bench: vcm_amp with its output OUT and its inverting input FB
* apart, a 1 GH choke closing the loop at DC and 1 F feeding the AC test signal into FB, T = -v(out)/v(fb).
* Load of each section's VCM: 1 pF wiring, 0.35 pF of transconductor gates, R1 (390 kohm, res_high_po w=1
* l=1200) to BP with that section's node total (A 8.09 pF, B 11.26 pF, c4_terms at typical), and R2
* (8 kohm, w=1 l=28.3) to HP with 0.1 pF and a next-stage gate. Also section A's whole vcm cell, loop
* closed, for its output impedance at 2.0 MHz.
.include benches/fixture.spice
vdd vdd 0 {vdd}
vpd pd 0 0
vref ref 0 {vmid}

* SECTION A
xaa outa fba ref pd vdd 0 vcm_amp
lba outa fba 1e9
cba fba inja 1
vinja inja 0 dc 0 ac 1
cwa outa 0 1p
cga outa 0 0.35p
xr1a outa bpa 0 sky130_fd_pr__res_high_po w=1 l=1200
c1a bpa 0 8.09p
xr2a outa hpa 0 sky130_fd_pr__res_high_po w=1 l=28.3
c2a hpa 0 0.1p
xga hpa 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SECTION B
xab outb fbb ref pd vdd 0 vcm_amp
lbb outb fbb 1e9
cbb fbb injb 1
vinjb injb 0 dc 0 ac 1
cwb outb 0 1p
cgb outb 0 0.35p
xr1b outb bpb 0 sky130_fd_pr__res_high_po w=1 l=1200
c1b bpb 0 11.26p
xr2b outb hpb 0 sky130_fd_pr__res_high_po w=1 l=28.3
c2b hpb 0 0.1p
xgb hpb 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SECTION A's WHOLE CELL, LOOP CLOSED: output impedance at 2.0 MHz with A's load, AC current into VCM
xva vcma pd vdd 0 vcm
cwa2 vcma 0 1p
cga2 vcma 0 0.35p
xr1a2 vcma bpa2 0 sky130_fd_pr__res_high_po w=1 l=1200
c1a2 bpa2 0 8.09p
xr2a2 vcma hpa2 0 sky130_fd_pr__res_high_po w=1 l=28.3
c2a2 hpa2 0 0.1p
xga2 hpa2 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
iza 0 vcma dc 0 ac 1

.control
set num_threads=1
save outa fba outb fbb vcma
ac dec 50 100 1g
let ta = -v(outa)/v(fba)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
meas ac ugfa when tadb=0
meas ac phua find taph when tadb=0
let tb = -v(outb)/v(fbb)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac ugfb when tbdb=0
meas ac phub find tbph when tbdb=0
let pm_a_deg = 180 + phua
let pm_b_deg = 180 + phub
let ugf_a_mhz = ugfa/1e6
let ugf_b_mhz = ugfb/1e6
echo "pm_a_deg = $&pm_a_deg"
echo "pm_b_deg = $&pm_b_deg"
echo "ugf_a_mhz = $&ugf_a_mhz"
echo "ugf_b_mhz = $&ugf_b_mhz"
meas ac zout_a_ohm_2mhz find vm(vcma) at=2e6
.endc
.end
