.subckt vdga_mirror DPA DNA DPB DNB DPQ DNQ DPC DNC DPX DNX BP LP HP W XPQ VCP VNC VCPT VNCT VBN TE PD VDDA VSS

* CONTROL
xipdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* POWER-DOWN CLAMPS: OUTPUTS TO VSS, SENSING NODES TO THEIR OFF RAIL
xcl_bp BP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_lp LP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_hp HP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_vcp vcp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpa DPA pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dna DNA pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpb DPB pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnb DNB pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpq DPQ pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnq DNQ pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpc DPC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnc DNC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xna xna PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpa xpa PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xnb xnb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpq xpq PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpc xpc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vnc vnc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dpx DPX pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_dnx DNX pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_xpx xpx PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIASES
* VCP (PMOS) and VNC (NMOS), one unit current each.
* Each replicates a mirror branch at unit size: its degeneration resistor, a long device with its gate on the
* bias that sets the mirror VDS, and a diode at cascode density; so the mirror VDS holds while the drop on the
* degeneration resistors grows with IREF (VBNC stays 0.25 V over its sink and left no room for them).
xrb VDDA sb VSS sky130_fd_pr__res_high_po w=1 l=20
* b1 lvt 2.5/2 in triode sets the PMOS mirror VSD (least VDS - VDSAT in core and mirror: 51.6 mV at slow at the
* 2.0 MHz trim, 52.6 mV at the 2.5 MHz trim at ss, 1.62 V, 85 C; make headroom, schematic)
xb1 yb vcp sb VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xb2 vcp vcp yb VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VNC branch fed by a copy of the VCP branch (gates on vcp)
xrb4 VDDA sb4 VSS sky130_fd_pr__res_high_po w=1 l=20
xb4 yb4 vcp sb4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xb5 vnc vcp yb4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb6 vnc vnc yb6 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b7 nfet 0.75/3 in triode sets the NMOS mirror VDS over 100 mV above VDSAT (1/2 left 6-16 mV); resistor replica below
xb7 yb6 vnc tb7 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrb7 tb7 VSS VSS sky130_fd_pr__res_high_po w=1 l=68

* SENSING AND OUTPUT SIZES
* Per unit current (IREF/4) the same sizes everywhere, scaled by the stage's unit count N:
*   mirror pfet_01v8 2/0.25 over res_high_po 1/20 (6.6 kohm, 20 mV): the diode side's VSG (1.16 V at slow) leaves
*     only ~50 mV above the input pairs, so degeneration stays small; 2/0.25 and 20 mV take the PMOS share of
*     BP's offset from 11.9 to 7.6 mV; 1/0.5 (VSG +0.1 V) pushed the input pairs out of saturation (HD3 -26 dBc)
*   cascode pfet_01v8_lvt 2/0.5 on VCP: output swing to VDDA - 0.5 V
*   mirror nfet_01v8_lvt 2/0.5 over res_high_po 1/68 (22 kohm, about 65 mV at typical): twice the width over
*     half the degeneration of 1/0.5 over 0.5/68, which took the room that the tuning top needs (M-1); gm R
*     about 1 still cuts its current mismatch with no more gate area than the width; lvt for room
*   cascode nfet_01v8 2/1 on VNC
* Diode sides are low-voltage cascoded too, so diode and copy see the same VDS.

* TEST-MODE LEAD
* W = BP (gmB + s Cff)/(gmC + s (CW + Cff)) has no phase when Cff = 4 CW, at any IREF (gmC/gmB = 5/4). P, W
* and the gmA sensing nets add lag beyond CW, about 0.77% of oscillation frequency for each pF here. 4.1 pF set
* on the extracted core with the amplitude loop in, at its held amplitude, at the three corners (osc_err
* -0.30 to +0.19%); 4.3 pF had been set against the dead-zone clamp's pull and read 1.1% high once the
* oscillation was linear.
* Filter mode: adds Cff (1 - beta) = 0.82 pF at BP.
xcff BP W sky130_fd_pr__cap_mim_m3_1 w=45.3 l=45.3

* GMA SENSING AND OUTPUTS
* sensing diodes on DPA, DNA (N = 4)
xradp VDDA sadp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmadp yadp DPA sadp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcadp DPA vcp yadp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xradn VDDA sadn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmadn yadn DNA sadn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcadn DNA vcp yadn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* +outputs: copy of DPA up, copy of DNA (through xna) down
xraxn VDDA saxn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmaxn yaxn DNA saxn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcaxn xna vcp yaxn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnaxn taxn VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmaxn zaxn xna taxn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncaxn xna vnc zaxn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrabp VDDA sabp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmabp yabp DPA sabp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcabp BP vcp yabp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnabp tabp VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmabp zabp xna tabp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncabp BP vnc zabp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* -outputs: copy of DNA up, copy of DPA (through xpa) down
xraxp VDDA saxp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmaxp yaxp DPA saxp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcaxp xpa vcp yaxp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnaxp taxp VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmaxp zaxp xpa taxp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncaxp xpa vnc zaxp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrahp VDDA sahp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmahp yahp DNA sahp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcahp HP vcp yahp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnahp tahp VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmahp zahp xpa tahp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncahp HP vnc zahp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMB SENSING AND OUTPUTS
* sensing diodes on DPB, DNB (N = 4)
xrbdp VDDA sbdp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbdp ybdp DPB sbdp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbdp DPB vcp ybdp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbdn VDDA sbdn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbdn ybdn DNB sbdn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbdn DNB vcp ybdn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* +outputs: copy of DPB up, copy of DNB (through xnb) down
xrbxn VDDA sbxn VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbxn ybxn DNB sbxn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbxn xnb vcp ybxn VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnbxn tbxn VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmbxn zbxn xnb tbxn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncbxn xnb vnc zbxn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrblp VDDA sblp VSS sky130_fd_pr__res_high_po w=4 l=20
xpmblp yblp DPB sblp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcblp LP vcp yblp VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnblp tblp VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmblp zblp xnb tblp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncblp LP vnc zblp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbw VDDA sbw VSS sky130_fd_pr__res_high_po w=4 l=20
xpmbw ybw DPB sbw VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcbw W vcp ybw VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnbw tbw VSS VSS sky130_fd_pr__res_high_po w=4 l=68
xnmbw zbw xnb tbw VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncbw W vnc zbw VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMQ SENSING AND OUTPUTS
* sensing diodes on DPQ, DNQ (N = 1)
xrqdp VDDA sqdp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqdp yqdp DPQ sqdp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqdp DPQ vcp yqdp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqdn VDDA sqdn VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqdn yqdn DNQ sqdn VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqdn DNQ vcp yqdn VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -outputs: copy of DNQ up, copy of DPQ (through xpq) down
xrqxp VDDA sqxp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqxp yqxp DPQ sqxp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqxp xpq vcp yqxp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnqxp tqxp VSS VSS sky130_fd_pr__res_high_po w=1 l=68
xnmqxp zqxp xpq tqxp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncqxp xpq vnc zqxp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* BP copy: in each product's top on DNQ, XPQ, VCP and VNC (and VCPT, VNCT for a test-mode share), since
* BP's damping differs between the products

* GMC SENSING AND OUTPUTS
* sensing diodes on DPC, DNC (N = 5)
xrcdp VDDA scdp VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcdp ycdp DPC scdp VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccdp DPC vcp ycdp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcdn VDDA scdn VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcdn ycdn DNC scdn VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccdn DNC vcp ycdn VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* -outputs: copy of DNC up, copy of DPC (through xpc) down
xrcxp VDDA scxp VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcxp ycxp DPC scxp VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccxp xpc vcp ycxp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrncxp tcxp VSS VSS sky130_fd_pr__res_high_po w=5 l=68
xnmcxp zcxp xpc tcxp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnccxp xpc vnc zcxp VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcw VDDA scw VSS sky130_fd_pr__res_high_po w=5 l=20
xpmcw ycw DNC scw VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpccw W vcp ycw VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrncw tcw VSS VSS sky130_fd_pr__res_high_po w=5 l=68
xnmcw zcw xpc tcw VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnccw W vnc zcw VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GMX SENSING AND OUTPUTS
* sensing diodes on DPX, DNX (N = 2)
xrxdp VDDA sxdp VSS sky130_fd_pr__res_high_po w=2 l=20
xpmxdp yxdp DPX sxdp VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcxdp DPX vcp yxdp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxdn VDDA sxdn VSS sky130_fd_pr__res_high_po w=2 l=20
xpmxdn yxdn DNX sxdn VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcxdn DNX vcp yxdn VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -BP 2.6:4: copy of DNX up, copy of DPX (through xpx) down; gmX 0.34 gmA, test-mode excess gain about 0.16
xrxxp VDDA sxxp VSS sky130_fd_pr__res_high_po w=2 l=20
xpmxxp yxxp DPX sxxp VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcxxp xpx vcp yxxp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnxxp txxp VSS VSS sky130_fd_pr__res_high_po w=2 l=68
xnmxxp zxxp xpx txxp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncxxp xpx vnc zxxp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -BP 1.6:4, always on: with gmQ's copy, BP's damping in filter mode is 0.47 gmA from three units
xrxbp VDDA sxbp VSS sky130_fd_pr__res_high_po w=0.8 l=20
xpmxbp yxbp DNX sxbp VDDA sky130_fd_pr__pfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78
* cascodes twice as wide as their copies: lower VSG, so the copy keeps its VSD at ss, 1.62 V
xpcxbp BP vcp yxbp VDDA sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrnxbp txbp VSS VSS sky130_fd_pr__res_high_po w=0.8 l=68
xnmxbp zxbp xpx txbp VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xncxbp BP vnc zxbp VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* -BP 3.3:4 in test mode alone, its cascodes on VCPT and VNCT: R1 opens and this takes its place. With
* gmX's tails at a unit the test-mode excess gain beta - (gmQ + gmX)/gmA is about -0.1, so the amplitude
* loop holds every sample at or under a unit; at 0.3 of a unit it is about +0.25, the start
xrxtp VDDA sxtp VSS sky130_fd_pr__res_high_po w=1.65 l=20
xpmxtp yxtp DNX sxtp VDDA sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.957 as=0.957 pd=7.18 ps=7.18
xpcxtp BP vcpt yxtp VDDA sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78
xrnxtp txtp VSS VSS sky130_fd_pr__res_high_po w=1.65 l=68
xnmxtp zxtp xpx txtp VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xncxtp BP vnct zxtp VSS sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* TEST-MODE CASCODE GATES
* VCPT = VCP and VNCT = VNC while TE is high, else VDDA and VSS; the gates carry no DC current, so minimum
* devices at L = 0.5 (pA off at ff, 85 C)
xiten teb TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitep teb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgpn vcp TE vcpt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgpp vcp teb vcpt VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffp vcpt TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgnn vnc TE vnct VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgnp vnc teb vnct VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vnct teb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* 0.2 fF/um, leaf about 120 x 180 um. The leaf stays schematic, so these stay.
* xna, xpa: gmA's inverting diode to its BP or HP copy, 40 um met1
cw_xna xna VSS 8f
cw_xpa xpa VSS 8f
* xnb: gmB's inverting diode to its LP and w copies, 60 um met1
cw_xnb xnb VSS 12f
* xpq: gmQ's diode to its BP copy, 20 um met1
cw_xpq xpq VSS 4f
* xpc: gmC's diode to its w copy, 40 um met1
cw_xpc xpc VSS 8f
* xpx: gmX's diode to its BP copy, 30 um met1
cw_xpx xpx VSS 6f
* vcp: 25 PMOS cascode gates and its replicas across the leaf, 300 um met1
cw_vcp vcp VSS 60f
* vnc: 13 NMOS cascode gates and its replicas, 200 um met1
cw_vnc vnc VSS 40f
.ends vdga_mirror
