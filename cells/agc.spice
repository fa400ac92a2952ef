.subckt agc_cell SIG REFIN Y Z VBN VSS
* PAIR A: BIG HALF ON SIG
* W ratio 4: the pairs balance at SIG - REFIN = -+nVt ln 4, so Y = It [s(x - V) + s(-x - V)] is even in x;
* lvt 8/8 and 2/8: weak inversion; 80 um2 a pair keeps the pair offset near 1.5 mV, since the held amplitude
* moves 1.6 mV for each mV of threshold shift
xa1 Z SIG sa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 Y REFIN sa VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PAIR B: BIG HALF ON REFIN
xb1 Y SIG sb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 Z REFIN sb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* TAILS
* w=1 l=12 at VBN: about a twelfth of a unit sink (0.3 uA at typical), which sets the loop gain; the held
* amplitude does not depend on it
xta sa VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb sb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends agc_cell

.subckt agc BP LP VCM VAGC TE PD VBN TEA VDDA VSS

* START DELAY
* RDY rises about 1.5 us after PD falls (1 Mohm into 2 pF), so that with TE already high at release the
* control node is precharged once the bias is up before the loop takes over; PD opens the resistor's rail.
xsdp dtop PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsdr dtop dly VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xsdc dly VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xsdn dly PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L = 2 in the first inverter: little crossbar current on the slow ramp
xsi1n dlyb dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi1p dlyb dly VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi2n rdy dlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi2p rdy dlyb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ENABLE
* EN = TE and RDY (so never in PD), ENB its complement, TEA = EN for REF's precharge; L = 0.5 for pA off
* leakage at ff, 85 C
xn1 enb TE nn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nn rdy VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 enb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 enb rdy VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p en enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n TEA enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p TEA enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* FMB = EN or PD: low in filter mode and before RDY, for the precharge rail
xf1n fm en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2n fm PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1p fmm en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf2p fm PD fmm VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf3n fmb fm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3p fmb fm VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* THRESHOLD DIVIDER
* VR = VCM x 23/643, 34 mV at VCM 0.9 V with the heads: a ratio of like resistors, so the held amplitude
* (1.42 VR) moves with VDDA alone; 4.3 uA from the vcm buffer. Held near 48 mV at 1.8 V: mismatch spreads
* it by about 10 mV sigma, mostly downwards, and the slicer loses edges under 20 mV.
xrta VCM vtap VSS sky130_fd_pr__res_high_po w=1 l=23
xrtb vtap VSS VSS sky130_fd_pr__res_high_po w=1 l=620

* DETECTOR
* BP and LP are in quadrature at equal amplitude, so the square-law parts of the two cells add to a constant:
* the residual ripple is at 4 f0. Both compare with VCM: an offset of either output enters only squared.
xdbp BP VCM ys VDDA VBN VSS agc_cell
xdlp LP VCM ys VDDA VBN VSS agc_cell
* Signal and reference cells both drain into equal lvt diodes, so their Y nodes sit at the same VDS.
* Mirrors 0.5/12 at 0.16 uA: out of weak inversion (Vov about 0.3 V), 1.3% a pair; 1% of mirror error moves
* the held amplitude 1.6 mV. Their gates put poles near 10 Mrad/s, five times the loop crossover.
xmsd ys ys VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc yn ys VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnd yn yn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc vc yn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
* two cells at a DC input of VR: the loop holds mean(Y(BP) + Y(LP)) = 2 Y(VR)
xdr1 vtap VCM yr VDDA VBN VSS agc_cell
xdr2 vtap VCM yr VDDA VBN VSS agc_cell
* lvt mirror, as the signal side's
xmrd yr yr VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrc vc yr VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOOP FILTER
* PI: RZ 650 kohm with CI 2.6 pF, zero at 0.6 Mrad/s for a 2 Mrad/s crossover; the steering gates (about
* 0.2 pF) are CP, a pole near 8 Mrad/s against the 4 f0 ripple
xrz vc vi VSS sky130_fd_pr__res_high_po w=0.35 l=650
xci vi VSS sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8

* UNIT SOURCE
* one unit sink into an lvt diode pair: each PMOS copy below carries half a unit
xsu vbpu VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmud0 vbpu vbpu VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmud1 vbpu vbpu VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* test-mode rail for the limit source: regular pfet, fA off
xhdr vdl enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge rail: on in filter mode only
xhdp vdp fmb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROL CURRENT
* ILIM, 1.5 units, feeds VAGC; the steering device takes what VC asks, so IC = ILIM - IS never exceeds
* 1.5 units and VAGC stays within about 25 mV over VBN, under the fold-back of g_x (VBN + 57 mV at slow)
xlim0 VAGC vbpu vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1 VAGC vbpu vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim2 VAGC vbpu vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering: 19 units of nfet 1/2; gm about 100 uS at the held point, so IC is nearly linear in VC
xst0 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst5 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst6 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst7 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst8 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst9 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst10 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst11 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst12 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst13 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst14 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst15 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst16 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst17 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst18 VAGC vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VAGC diode: the gmX tails' own size, so each of their four tails carries IC
xdagc VAGC VAGC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off: VAGC to VSS, so gmX carries nothing in filter mode and power-down
xoff VAGC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGE
* Replica of the steering device at 20 units on the same 1.5 units: at VC = VPRE the steering takes 19/20
* of ILIM and IC is 0.075 of a unit, g_x about 8 uS, under the smallest excess gain. At TE the detector's
* start-up current through RZ lifts VC about 18 mV more, so g_x starts at zero. Stiff (about 100 uS), so CI
* and VC are set within 0.1 us outside test mode.
xpre0 vpre vbpu vdp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1 vpre vbpu vdp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre2 vpre vbpu vdp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp0 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp5 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp6 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp7 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp8 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp9 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp10 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp11 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp12 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp13 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp14 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp15 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp16 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp17 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp18 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp19 vpre vpre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches: nfet lvt, l=0.5 for 33 pA/um off (an lvt pfet leaks 0.4 uA/um at ff, 85 C)
xswc vc enb vpre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswi vi enb vpre VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* 0.2 fF/um; the block about 80 x 60 um beside the mirror leaf
* vc: the two mirror copies, RZ and the steering gates, 60 um met1
cw_vc vc VSS 12f
* vi: RZ to CI, 20 um met1
cw_vi vi VSS 4f
* yr, ys: the cells to their mirrors, 30 um met1 each; yn 10 um
cw_yr yr VSS 6f
cw_ys ys VSS 6f
cw_yn yn VSS 2f
* VAGC: the diode to the core's edge, 40 um met2 (the run across the core array is in cisquad)
cw_vagc VAGC VSS 8f
* vtap: divider to the reference cells, 20 um met1
cw_vtap vtap VSS 4f
.ends agc
