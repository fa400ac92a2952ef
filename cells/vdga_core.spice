* vdga_core -- VDGA transconductor core of CISQUAD with its two transmission gates
* Ports: IN, P (gmA +in), W, BP (z+), LP (x), HP (z-), VCM, VBN (unit sink), VBNC (not used: own VNC), TE, PD, VDDA, VSS
* i(BP) = gmA (P - LP) - gmQ (BP - VCM); i(HP) = -gmA (P - LP); i(LP) = gmB (BP - VCM); W = VCM + beta (BP - VCM)
* Budget: gmA = gmB = 4 units = 126 uS at IREF 13.8 uA (typical), gmQ 1 unit copied 1.2:1, gmC 5 (beta = 4/5, DR-2);
* 229 uA; R_on < 2 kohm (DR-4)

* one unit: two NMOS lvt pairs, each with A:1 halves (A = 4.8), opposite in the two pairs (multi-tanh doublet).
* Each pair passes g1 g2/(g1 + g2) of the input (eq. 2); DP sums the drains on INP, DN those on INN:
* i(DP) - i(DN) = 2 (g12 + g34) (INP - INN).  Tails: one unit sink each (IREF/4).
.subckt vdga_core_unit INP INN DP DN VBN VSS
* big half 6/1.5: 2.25x the 4/1 area at the same W/L (same inversion, same tanh width): each pair's offset,
*   which moves its gm on the tanh flank, falls 1.5x; A = 4.8 against 1.25: HD3 -46.9 dBc at 122 mV, gm +0.16%
*   at 72 mV (core_lin, slow, 16.4 uA); W = 8/1 went into weak inversion (gm +1.4% at 60 mV, HD3 -36 dBc)
xm1 DP INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small half, W = 1.25 = 6/4.8
xm2 DN INN SA VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm3 DP INP SB VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* big half of the mirrored pair
xm4 DN INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tails: the kit unit sink, IREF/4 each
xta SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vdga_core_unit

.subckt vdga_core IN P W BP LP HP VCM VBN VBNC TE PD VDDA VSS

* ---- control: own inverters; gate enables from NOR2 ----
* static logic, L = 0.5: at L = 0.15 the off devices leaked 0.12 uA at ff/85 C in PD
xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiten teb TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitep teb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en_in = !TE & !PD; en_w = TE & !PD; pmos stacks twice as wide
xninna en_in TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninnb en_in PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninpa nin_m TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xninpb en_in PD nin_m VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnwna en_w teb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwnb en_w PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwpa nw_m teb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnwpb en_w PD nw_m VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiinn en_inb en_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiinp en_inb en_in VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiwn en_wb en_w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwp en_wb en_w VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- transmission gates (DR-4) ----
* nfet lvt W = 8, pfet lvt W = 16: R_on 1.26 kohm worst over VCM +-150 mV at slow (6/12 gives 1.70)
* L at minimum: least charge on P
xtgin_n IN en_in P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgin_p IN en_inb P VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtgw_n W en_w P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgw_p W en_wb P VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- power-down clamps: outputs and P to VSS; sensing nodes to their off rail ----
* nfet_01v8 0.42/0.5: little load on the signal nodes, nA-level leakage off at ff/85 C
xcl_p P PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_w W PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_bp BP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_lp LP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_hp HP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror gates: PMOS sensing nodes and VCP to VDDA, NMOS sensing nodes to VSS
xpu_vcp vcp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpa dpa pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dna dna pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpb dpb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnb dnb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpq dpq pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnq dnq pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpc dpc pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnc dnc pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xna xna PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpa xpa PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xnb xnb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpq xpq PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpc xpc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vnc vnc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- cascode biases VCP (PMOS) and VNC (NMOS), one unit current each ----
* Each replicates a mirror branch at unit size: its degeneration resistor, a long device with its gate on the
* bias that sets the mirror VDS, and a diode at cascode density; so the mirror VDS holds while the drop on the
* degeneration resistors grows with IREF (VBNC stays 0.25 V over its sink and left no room for them).
xrb VDDA sb VSS sky130_fd_pr__res_high_po w=1 l=20
* b1 lvt 1.5/2 in triode sets the PMOS mirror VSD (core margins: 106 mV at slow, 96 mV at fast and 32 uA)
xb1 yb vcp sb VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2 vcp vcp yb VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VNC branch fed by a copy of the VCP branch (gates on vcp)
xrb4 VDDA sb4 VSS sky130_fd_pr__res_high_po w=1 l=20
xb4 yb4 vcp sb4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb5 vnc vcp yb4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb6 vnc vnc yb6 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b7 nfet 0.5/3 in triode sets the NMOS mirror VDS over 100 mV above VDSAT (1/2 left 6-16 mV); resistor replica below
xb7 yb6 vnc tb7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb7 tb7 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=68

* ---- sensing and outputs ----
* Per unit current (IREF/4) the same sizes everywhere, scaled by the stage's unit count N:
*   mirror pfet_01v8 2/0.25 over res_high_po 1/20 (6.6 kohm, 20 mV): the diode side's VSG (1.16 V at slow) leaves
*     only ~50 mV above the input pairs, so degeneration stays small; 2/0.25 and 20 mV take the PMOS share of
*     BP's offset from 11.9 to 7.6 mV; 1/0.5 (VSG +0.1 V) pushed the input pairs out of saturation (HD3 -26 dBc)
*   cascode pfet_01v8_lvt 2/0.5 on VCP: output swing to VDDA - 0.5 V
*   mirror nfet_01v8_lvt 1/0.5 over res_high_po 0.5/68 (44 kohm, 0.13 V at typical): gm R about 2 cuts its
*     current mismatch 3x with no gate area added (the NMOS share of BP's offset: 11 to 2.3 mV); lvt for room
*   cascode nfet_01v8 2/1 on VNC
* Diode sides are low-voltage cascoded too, so diode and copy see the same VDS.

* ---- test-mode lead: W = BP (gmB + s Cff)/(gmC + s (CW + Cff)) has no phase when Cff = 4 CW, at any IREF
* (gmC/gmB = 5/4). CW about 0.36 pF (gmC gates, P with the gmA inputs through TGw): Cff = 1.45 pF leaves
* P -0.46 to +0.20 ns off BP over slow to fast (core_lag). Filter mode: adds Cff (1 - beta) = 0.29 pF at BP.
xcff BP W sky130_fd_pr__cap_mim_m3_1 w=26.93 l=26.93

* -- gmA: 4 units, P against LP; +BP, -HP --
xua0 P LP dpa dna VBN VSS vdga_core_unit
xua1 P LP dpa dna VBN VSS vdga_core_unit
xua2 P LP dpa dna VBN VSS vdga_core_unit
xua3 P LP dpa dna VBN VSS vdga_core_unit
* sensing diodes on dpa, dna (N = 4)
xradp VDDA sadp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmadp yadp dpa sadp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcadp dpa vcp yadp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xradn VDDA sadn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmadn yadn dna sadn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcadn dna vcp yadn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* +outputs: copy of dpa up, copy of dna (through xna) down
xraxn VDDA saxn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmaxn yaxn dna saxn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcaxn xna vcp yaxn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnaxn taxn VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmaxn zaxn xna taxn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncaxn xna vnc zaxn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrabp VDDA sabp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmabp yabp dpa sabp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcabp BP vcp yabp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnabp tabp VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmabp zabp xna tabp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncabp BP vnc zabp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* -outputs: copy of dna up, copy of dpa (through xpa) down
xraxp VDDA saxp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmaxp yaxp dpa saxp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcaxp xpa vcp yaxp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnaxp taxp VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmaxp zaxp xpa taxp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncaxp xpa vnc zaxp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrahp VDDA sahp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmahp yahp dna sahp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcahp HP vcp yahp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnahp tahp VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmahp zahp xpa tahp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncahp HP vnc zahp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* -- gmB: 4 units, BP against VCM; +LP and an equal copy into W --
xub0 BP VCM dpb dnb VBN VSS vdga_core_unit
xub1 BP VCM dpb dnb VBN VSS vdga_core_unit
xub2 BP VCM dpb dnb VBN VSS vdga_core_unit
xub3 BP VCM dpb dnb VBN VSS vdga_core_unit
* sensing diodes on dpb, dnb (N = 4)
xrbdp VDDA sbdp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbdp ybdp dpb sbdp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbdp dpb vcp ybdp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbdn VDDA sbdn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbdn ybdn dnb sbdn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbdn dnb vcp ybdn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* +outputs: copy of dpb up, copy of dnb (through xnb) down
xrbxn VDDA sbxn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbxn ybxn dnb sbxn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbxn xnb vcp ybxn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnbxn tbxn VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmbxn zbxn xnb tbxn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncbxn xnb vnc zbxn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrblp VDDA sblp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmblp yblp dpb sblp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcblp LP vcp yblp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnblp tblp VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmblp zblp xnb tblp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncblp LP vnc zblp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbw VDDA sbw VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbw ybw dpb sbw VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbw W vcp ybw VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnbw tbw VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmbw zbw xnb tbw VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncbw W vnc zbw VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* -- gmQ: 1 unit, BP against VCM; -BP copied 1.2:1 (damping, Q) --
xuq0 BP VCM dpq dnq VBN VSS vdga_core_unit
* sensing diodes on dpq, dnq (N = 1)
xrqdp VDDA sqdp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqdp yqdp dpq sqdp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqdp dpq vcp yqdp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqdn VDDA sqdn VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqdn yqdn dnq sqdn VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqdn dnq vcp yqdn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -outputs: copy of dnq up, copy of dpq (through xpq) down
xrqxp VDDA sqxp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqxp yqxp dpq sqxp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqxp xpq vcp yqxp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnqxp tqxp VSS VSS sky130_fd_pr__res_high_po w=0.5 l=68
xnmqxp zqxp xpq tqxp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncqxp xpq vnc zqxp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* BP copies 1.2x wide at the same current density: gmQ/gmA = 0.30 puts Q at slow/85 C at 2.17 (1.0x: 2.43)
xrqbp VDDA sqbp VSS sky130_fd_pr__res_high_po w=1.2 l=20
xpmqbp yqbp dnq sqbp VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcqbp BP vcp yqbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrnqbp tqbp VSS VSS sky130_fd_pr__res_high_po w=0.6 l=68
xnmqbp zqbp xpq tqbp VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncqbp BP vnc zqbp VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* -- gmC: 5 units, W against VCM; -W (load of the W copy: beta = 4/5) --
xuc0 W VCM dpc dnc VBN VSS vdga_core_unit
xuc1 W VCM dpc dnc VBN VSS vdga_core_unit
xuc2 W VCM dpc dnc VBN VSS vdga_core_unit
xuc3 W VCM dpc dnc VBN VSS vdga_core_unit
xuc4 W VCM dpc dnc VBN VSS vdga_core_unit
* sensing diodes on dpc, dnc (N = 5)
xrcdp VDDA scdp VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcdp ycdp dpc scdp VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccdp dpc vcp ycdp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcdn VDDA scdn VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcdn ycdn dnc scdn VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccdn dnc vcp ycdn VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* -outputs: copy of dnc up, copy of dpc (through xpc) down
xrcxp VDDA scxp VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcxp ycxp dpc scxp VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccxp xpc vcp ycxp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrncxp tcxp VSS VSS sky130_fd_pr__res_high_po w=2.5 l=68
xnmcxp zcxp xpc tcxp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnccxp xpc vnc zcxp VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcw VDDA scw VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcw ycw dnc scw VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccw W vcp ycw VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrncw tcw VSS VSS sky130_fd_pr__res_high_po w=2.5 l=68
xnmcw zcw xpc tcw VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnccw W vnc zcw VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vdga_core
