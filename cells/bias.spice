.subckt bias IREF VBN VBNC PD VDDA VSS

* PD INVERTER
* l=0.5: pA off leakage at ff, 85 C
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PIN SWITCH
* nfet_01v8_lvt alone (pfet_01v8_lvt leaks 0.4 uA/um off at ff, 85 C); l=0.5: 33 pA/um off;
* w=40: 20 mV drop at 32 uA, slow (pin 0.87 V), where its gate sees 1.62 V less a 0.86 V VBN; 1.3 nA off at fast
xswn IREF pdb VBN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pin to VDDA in PD: the feeding mirror then has no VSD
xpup IREF pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE STACKS
* four cascoded unit sinks, IREF/4 each
xrc1 VBN VBNC x1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2 VBN VBNC x2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc3 VBN VBNC x3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc4 VBN VBNC x4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1 x1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb2 x2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb3 x3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4 x4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBNC BRANCH
* feed: one unit sink into an lvt PMOS mirror, IREF/4 into the VBNC stack
xfs pf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd pf pf VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfm VBNC pf VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfup pf pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* VBNC stack: cascode replica diode on a triode device; the triode VDS is the sinks' VDS
* xvb w=0.42 l=2: sinks' VDS 0.22 V at IREF = 10 uA, 0.14 V at 3.2 uA, 0.39 V at 32 uA (follows Vdsat)
xva VBNC VBNC y VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb y VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xpdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdc VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
