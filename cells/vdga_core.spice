.subckt vdga_core_unit INP INN DP DN VBN VSS

* PAIR ON SA
* big half 6/1.5: same W/L as 4/1 (same inversion and tanh width) at 2.25x the area: pair offset down 1.5x
* A = 6/1.25 = 4.8: HD3 -46.9 dBc at 122 mV, gm +0.16% at 72 mV (core_lin, slow, 16.4 uA)
xm1 DP INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small half
xm2 DN INN SA VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* PAIR ON SB, MIRRORED
* small half
xm3 DP INP SB VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* big half
xm4 DN INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAILS
* kit unit sink, IREF/4 each
xta SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vdga_core_unit

.subckt vdga_core IN P W BP LP VCM VBN VAGC TE PD DPA DNA DPB DNB DPQ DNQ DPC DNC DPX DNX VDDA VSS

* CONTROL
* static logic at L = 0.5: PD leakage at ff/85 C; pmos stacks twice as wide
* teb = !TE
xiten teb TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitep teb TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en_in = !(TE | PD)
xninna en_in TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninnb en_in PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninpa nin_m TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xninpb en_in PD nin_m VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* en_w = TE & !PD
xnwna en_w teb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwnb en_w PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwpa nw_m teb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnwpb en_w PD nw_m VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* en_inb, en_wb
xiinn en_inb en_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiinp en_inb en_in VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiwn en_wb en_w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwp en_wb en_w VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRANSMISSION GATES
* nfet lvt 8/0.15, pfet lvt 16/0.35: R_on 1.26 kohm worst over VCM +-150 mV at slow (6/12: 1.70 kohm)
* L at minimum: least charge on P
xtgin_n IN en_in P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgin_p IN en_inb P VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtgw_n W en_w P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgw_p W en_wb P VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* POWER-DOWN CLAMPS
* 0.42/0.5: little load on P and W, nA leakage off at ff/85 C
xcl_p P PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_w W PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GMA: 4 UNITS, P AGAINST LP
xua0 P LP DPA DNA VBN VSS vdga_core_unit
xua1 P LP DPA DNA VBN VSS vdga_core_unit
xua2 P LP DPA DNA VBN VSS vdga_core_unit
xua3 P LP DPA DNA VBN VSS vdga_core_unit

* GMB: 4 UNITS, BP AGAINST VCM
xub0 BP VCM DPB DNB VBN VSS vdga_core_unit
xub1 BP VCM DPB DNB VBN VSS vdga_core_unit
xub2 BP VCM DPB DNB VBN VSS vdga_core_unit
xub3 BP VCM DPB DNB VBN VSS vdga_core_unit

* GMQ: 1 UNIT, BP AGAINST VCM
xuq0 BP VCM DPQ DNQ VBN VSS vdga_core_unit

* GMC: 5 UNITS, W AGAINST VCM
xuc0 W VCM DPC DNC VBN VSS vdga_core_unit
xuc1 W VCM DPC DNC VBN VSS vdga_core_unit
xuc2 W VCM DPC DNC VBN VSS vdga_core_unit
xuc3 W VCM DPC DNC VBN VSS vdga_core_unit
xuc4 W VCM DPC DNC VBN VSS vdga_core_unit

* GMX: 2 UNITS, BP AGAINST VCM, TAILS ON VAGC
* BP's damping with gmQ; the top level ties VAGC to VBN
xux0 BP VCM DPX DNX VAGC VSS vdga_core_unit
xux1 BP VCM DPX DNX VAGC VSS vdga_core_unit
.ends vdga_core
