vcm buffer loop gain, UGF and output impedance
.include benches/fixture.spice
* Row vcm_stable: pm_deg. Also ugf_mhz (loop gain crossing), a0_db (loop gain at 100 Hz) and zout_ohm_2mhz.
* Loop: vcm_amp (the buffer inside vcm) with its output OUT and its inverting input FB apart; a 1 GH choke
* closes the loop at DC, so the DC point is the closed-loop one, and 1 F feeds the AC test signal into FB,
* a gate, which loads OUT with nothing: T = -v(out)/v(fb).
* Load, as in the filter: 1 pF wiring, 0.35 pF for the transconductor gates, R1 = 32 kohm res_high_po to BP
* with C1 = 10 pF, R2 = 8 kohm res_high_po to HP (gmA's output: 0.1 pF and a next-stage gate).
* Zout: the whole vcm cell (divider and buffer, loop closed) with the same load, AC current into VCM.
vdd vdd 0 {vdd}
vpd pd 0 0
vref ref 0 {vmid}
xa out fb ref pd vdd 0 vcm_amp
lb out fb 1e9
cb fb inj 1
vinj inj 0 dc 0 ac 1
cw out 0 1p
cg out 0 0.35p
xr1 out bp 0 sky130_fd_pr__res_high_po w=1 l=98.5
c1 bp 0 10p
xr2 out hp 0 sky130_fd_pr__res_high_po w=1 l=24.6
c2 hp 0 0.1p
xg hp 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* closed loop, whole cell
xv vcm pd vdd 0 vcm
cw2 vcm 0 1p
cg2 vcm 0 0.35p
xr12 vcm bp2 0 sky130_fd_pr__res_high_po w=1 l=98.5
c12 bp2 0 10p
xr22 vcm hp2 0 sky130_fd_pr__res_high_po w=1 l=24.6
c22 hp2 0 0.1p
xg2 hp2 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
iz 0 vcm dc 0 ac 1
.control
set num_threads=1
save out fb vcm
ac dec 50 100 1g
let t = -v(out)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=100
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac zout_ohm_2mhz find vm(vcm) at=2e6
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
