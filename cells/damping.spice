.subckt damping R1N VCM VBN VAGC TE PD VDDA VSS

* ENABLE
* en = TE & !PD: gmX on, R1 open; static logic at L = 0.5 for PD leakage at ff/85 C
xipn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnan enb TE nm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbn nm pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnap enb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbp enb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xien en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiep en enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* R1 SWITCH, CLOSED IN FILTER MODE
* At VCM's end: in filter mode its capacitance sits on a driven node. Open in test mode, it and R1's far end
* still hang 35-44 fF on BP through R1, about -0.2% on the oscillation.
* lvt 20/0.15 and 40/0.35: 61-396 ohm over VCM +-150 mV and the corners, at most 1.2% of R1
xsrn R1N enb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrp R1N en VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* GMX TAILS, ON IN TEST MODE
* VBN passed to the gmX tails, static in test mode; no DC current through the gate
xsan VBN en VAGC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap VBN enb VAGC VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsaoff VAGC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends damping
