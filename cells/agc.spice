.subckt agc_cell SIG REFIN Y Z VBN VSS

* PAIR A: BIG HALF ON SIG
* W ratio 4: Y = It [f(x) + f(-x)] is even in x = SIG - REFIN, and the ratio (near 2 + sqrt(3)) cancels most of
* its fourth-order term, so Y - Y(0) follows x^2 to about 2.5 nVt
* lvt 16/8 and 4/8: weak inversion, under 1 mV of pair offset. Each pair's offset moves its cell's standing
* current to first order (the slope of f at the ln 4 point), which at a 47 mV hold is five times the part
* that grows with the amplitude: 8/8 and 2/8 spread the hold 29-59 mV over eight samples, 16/8 and 4/8 35-58
xa1 Z SIG sa VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2 Y REFIN sa VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PAIR B: BIG HALF ON REFIN
xb1 Y SIG sb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 Z REFIN sb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TAILS
* w=4 l=16 on VBN: a quarter of a unit sink, 0.67 uA at typical; the held amplitude does not depend on it,
* the loop's gain does, and goes with IREF as w0 does. The tails' match sets the cells' standing current,
* about six times the part that grows with the amplitude at the hold, so they are long.
xta sa VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb sb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends agc_cell

.subckt agc BP LP VCM VAGC VBN VBK TE PD RDY VDDA VSS

* ENABLE
* EN = TE and RDY (bpref's start delay, low whenever PD is high), ENB its complement; l=0.5 for pA off
* leakage at ff, 85 C. With EN on TE alone, TE high at PD release let the power-up swing (BP 0.7 V) wind the
* integrator to its ceiling: the oscillation died and took 22 us to come back at fast (settle_te).
xn1 enb TE nn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nn RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 enb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 enb RDY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p en enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* RAILS
* Detector, references and mirrors run whenever PD is low: the cells' gates load BP and LP with the same
* capacitance in both modes, so the filter's f0 and the oscillation see one C1 and one C2.
xhd vdd PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* control current: test mode alone
xhc vdl enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE LEVELS FROM I_K
* VTAP = VCM - (I_K + IU/4) RT and VPRE = VCM - I_K RP, I_K = VDDA/(2 R_K) from kref on a unit sink, IU a unit
* sink on VBN. I_K alone held BP at 42, 50 and 57 mV (slow, typical, fast), and at fast the units' gm sags
* 0.9% at 60 mV (core_df), which the count reads; a quarter unit, whose IREF for 2.0 MHz rises at slow and
* falls at fast, flattens the hold over the corners.
* RT w=0.35 l=5.6: about 19 mV at typical, the detector's reference; BP held at 39-45 mV over the corners
xrt VCM vtap VSS sky130_fd_pr__res_high_po w=0.35 l=5.6
xkt vtap VBK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut vtap VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RP w=0.35 l=52: about 120 mV under VCM, the integrator's start and floor, where the steering pair passes
* about 5% of its tail
xrp VCM vpre VSS sky130_fd_pr__res_high_po w=0.35 l=52
xkp vpre VBK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OWN MEANS OF BP AND LP
* 1.08 Mohm into 0.22 pF, 0.24 us: each cell compares its output with that output's own mean. Against VCM,
* LP's DC offset (9 mV at typical) left an f0 term in the detector's current, which the loop's proportional
* path put on VAGC: H2 of BP -40 to -46 dBc. The mean's own f0 ripple only scales the cell's input (0.95 at
* 2.0 MHz) and adds no term; 2 pF took 10 us to follow BP up from power-down and fired the fast path at TE.
* The resistors load BP and LP alike in both modes.
xrbm BP bpm VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xcbm bpm VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xrlm LP lpm VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xclm lpm VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* DETECTOR
* BP and LP are in quadrature at nearly equal amplitude, so the square-law parts of the two cells add to a
* near constant
xdbp BP bpm ys vdd VBN VSS agc_cell
xdlp LP lpm ys vdd VBN VSS agc_cell
* two cells at a DC input of VTAP: the loop holds mean(Y(BP) + Y(LP)) = 2 Y(VTAP)
xdr1 vtap VCM yr vdd VBN VSS agc_cell
xdr2 vtap VCM yr vdd VBN VSS agc_cell

* MIRRORS
* lvt w=4 l=8 at about 0.6 uA, near weak inversion: ys and yr differed by 1-6 mV at the hold over eight
* samples, a few percent of the standing current; signal and reference diodes alike, so their Y nodes sit at
* the same VDS. One degenerated reference mirror into VG, with the signal cells on VG itself, spread the hold
* no less (design notes).
xmsd ys ys vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd yr yr vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* signal into VG
xmsv vg ys vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference out of VG, through an NMOS diode
xmrn yrn yr vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrd yrn yrn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrv vg yrn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FAST PATH, ONE-SIDED
* NF takes 1.1 Y(ref) against Y(sig): only once BP is about 18% over its held amplitude does the signal win,
* and PF passes the excess, ten times, straight into the VAGC diode beside IC; below that NF sits near the
* rail and PF is off. Proportional and one-sided, so nothing winds up: into VG it charged CI far past the
* hold and the envelope rang for 15 us at slow and fast.
xmrf nf yr vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4.4 l=8 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmsn ysn ys vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsd ysn ysn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsf nf ysn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PF small, so NF crosses from the rail to PF's VSG in tens of ns
xpfd nf nf vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* its copy on the test-mode rail, so that a filter-mode tone never reaches VAGC
xpfc VAGC nf vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LOOP FILTER
* PI: currents into VG, RZ 2 Mohm to CI 1 pF (zero near 0.5 Mrad/s); VG's own gates and wiring (about 50 fF)
* filter the detector's 2 f0 and 4 f0 ripple. Phase margin from the envelope's step (agc_step) at the span's
* ends: RZ 1 Mohm, CI 0.7 pF and 0.1 pF on VG gave 26-32 deg, RZ 1.5 Mohm with CI 1.5 pF 50-56 deg but let the
* envelope still move 8 mV over the count at fast.
xrz vg vc VSS sky130_fd_pr__res_high_po w=0.35 l=2150
xci vc VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* FLOOR AND PRECHARGE
* Outside test mode VC and VG sit at VPRE. In test mode a follower holds VC at VPRE or over, so that the
* detector's deficit while the oscillation grows cannot wind the integrator down under its start point.
* Follower and its replica: lvt 1/1 at about 50 nA, the replica's source on VPRE
xfcl vdd vclg vc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrp vclg vclg vpre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its current: a 1/16 copy of the reference diode
xfsrc vclg yr vdd VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches: lvt nfet, l=0.5
xswc vc enb vpre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswg vg enb vpre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CEILING
* VC at most a diode over VCM (lvt, about 0.3 V), where the steering pair passes all of IT. Without it, a
* mismatch sample whose LP stepped 150 mV at TE wound VC 0.7 V over VCM; IC sat at its ceiling, the
* oscillation died, and VC took 25 us to come back. A PMOS follower on a replica at VCM + 120 mV clamped
* tighter but would not converge at power-up at slow.
xdcl vc vc VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING
* IC = IF + f(VG - VCM) IT: IF 0.3 of a unit sink (start excess about +0.28, loop_gain), IT a unit (the
* ceiling, 1.3 units, damps every mismatch sample); lvt pair 4/1 near weak inversion, so f goes from 10% to
* 90% over about 0.18 V. IT 0.8 held slow with f near 0.9, where the loop's gain halves.
xst st VBN sst VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 icd vg st VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 vdl VCM st VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf icd VBN ssf VSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Sinks switched at their sources and ICD held at VDDA outside test mode: with the rail open and ICD low,
* the VAGC copy conducted backwards from VAGC (then VBN) into the tail, and loaded every unit's bias.
xsst sst en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssf ssf en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicu icd en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* IC into the VAGC diode, 1:1
xicd icd icd vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicc VAGC icd vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VAGC
* test mode: a diode of the gmX tails' own size, so each of their four tails carries IC; its source switch
* opens outside test mode, where VAGC is VBN itself and the diode would load the bias
xdagc VAGC VAGC sdg VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdg sdg en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter mode and power-down: VAGC = VBN, so gmX's always-on copy damps BP as designed (and is off in PD)
xsvb VAGC enb VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* 0.2 fF/um; the block about 80 x 60 um beside the mirror leaf
* vg: mirror copies, RZ and the steering gate, 60 um met1
cw_vg vg VSS 12f
cw_vc vc VSS 4f
cw_ys ys VSS 6f
cw_yr yr VSS 6f
cw_nf nf VSS 4f
cw_vtap vtap VSS 4f
cw_bpm bpm VSS 4f
cw_lpm lpm VSS 4f
cw_vpre vpre VSS 4f
* VAGC: the diode to the core's edge, 40 um met2
cw_vagc VAGC VSS 8f
.ends agc
