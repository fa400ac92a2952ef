.subckt limiter BP REF TE PD VBK VDDA VSS

* ENABLE
* EN = TE and not PD, ENB its complement; l=0.5 for pA off leakage
xi1n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 enb TE nn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nn pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 enb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 enb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p en enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* VBK: kref's I_K = VDDA/(2 R_K) on a unit-sink diode, so every unit sink here carries I_K and the knee is
* VDDA times a ratio of res_high_po lengths (RDU, RDL against R_K), not IREF times R.
* VBK pass, lvt, no DC current; w/l 1/24: about 0.3 Mohm, with CF a 0.5 us low-pass against the clamp's and
* the slicer's switching on VBK
xgn VBK en vbnl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CF: lvt MOS capacitors, 2 x 100 um2, about 1.7 pF
xcf1 VSS vbnl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf2 VSS vbnl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* local VBK to VSS when off
xgpd vbnl enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switched rail for every PMOS: regular pfet, fA off, so no lvt PMOS leaks into BP; w=8: about 50 mV at 26 uA, slow
xhdr vdl enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* XU catch bias: three unit copies each of XCU and XFU (same widths, so no narrow-width offset) on about
* 0.15 uA: Iq about 50 nA; larger Iq is faster but softens the knee (I = Iq^2/deficit below it)
xrb1a vr1 vr1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb1b vr1 vr1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb1c vr1 vr1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb2a vbp vbp vr1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb2b vbp vbp vr1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb2c vbp vbp vr1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w/l 1/20 of a unit sink on VBK: about 0.1 uA
xtr vbp vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* YL catch bias: the same for XCL (regular pfet) and XFL (body on its source, as in XFL)
xrl1a vq1 vq1 vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrl1b vq1 vq1 vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrl1c vq1 vq1 vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrl2a vbq vbq vq1 vq1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrl2b vbq vbq vq1 vq1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrl2c vbq vbq vq1 vq1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtq vbq vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* upper pair: tail (IX, two unit sinks) on the REF side, BP side through RDU: balanced at BP - REF = n IX RDU/2
xtu1 su2 vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu2 su2 vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt: tail 0.21 V at slow (regular: 0.13 V); w=6 l=0.5: near weak inversion, 3 um2 per gate keeps REF under
* 50 fF (w=8: 52 fF), 3.2 mV sigma(Vt) each. 12/1 pairs with 4/4 mirrors and four-sink tails halved the held
* amplitude's spread over 12 samples at fast but coupled more of BP onto REF: fast held 53.2 mV, osc_err -0.81%
xmu1 du1 BP su1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmu2 xu REF su2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* w=0.35 like kref's R_K, so the knee is VDDA times a ratio of lengths: 9.4 um, about 8.7 kohm, BP held
* at 36.6-46.0 mV over the three corners (selftest); shorter than RDL by the offset that the mirror's and the pair's
* VDS differences add to this side
xrdu su1 su2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.4
* mirror of the BP side into XU: XU gets i(BP side) - i(REF side); lvt w=2 l=2: 0.8 deg of lag and, by
* estimate, 2.7 mV of threshold sigma (l=4 would halve that for about 1 deg more lag)
xlu1 du1 du1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlu2 xu du1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XU caught within 0.1-0.2 V: the diode supplies a deficit, the follower passes an excess to DU.
* XCU narrow, long: VSG 0.29-0.69 V at Iq holds XU 0.3 V under VDL at fast, so XLU2 stays saturated
xcu xu xu vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* body on VDDA: its current falls as deficit^-n below the knee, sharper than 1/deficit
xfu du vbp xu VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinking clamp x8: unit copies of the diode, so the ratio holds at every corner (w=2.52 against 0.42
* gave 2.2, not 6); w=0.5 l=0.25: a light DU (1/2 the lag of w=1), 0.1 nA off at fast (l=0.18: 4 nA)
xdu du du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou1 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou2 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou3 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou4 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou5 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou6 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou7 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xou8 BP du VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keep-alive into DU: a 1/3 copy of XRB1 (about 50 nA) so DU never falls out of conduction (DU lagged
* 3.7 deg without it); a standing 8 x 50 nA sink at BP, which the core's loop takes up
xku du vr1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdupd du enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lower pair: tail (IX) on the BP side, REF side through RDL: balanced at BP - REF = -n IX RDL/2; sizes as above
xtl1 sl1 vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl2 sl1 vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 dl1 BP sl1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xml2 yl REF sl2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 11.55 um, about 10.7 kohm
xrdl sl2 sl1 VSS sky130_fd_pr__res_high_po w=0.35 l=11.55
xll1 dl1 dl1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xll2 yl dl1 vdl VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* YL caught: the clamp diode supplies a deficit, the follower dumps an excess. XCL regular pfet: YL then
* sits at DL1's level, so XLL2 and XML2 see the same VDS as their partners (no offset), and stays
* saturated at fast (an lvt diode put YL 0.08 V under VDL)
xcl yl yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* body on source: clamp-diode current falls as 1/excess below the knee (body on VDDA: excess^-0.75)
xfl VSS vbq yl yl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sourcing clamp x8: unit copies of XCL; w=0.5 l=0.35: a light YL (w=1 l=0.5 lagged 1-2 deg more)
xol1 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol2 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol3 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol4 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol5 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol6 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol7 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol8 BP yl vdl VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends limiter
