.subckt cisquad VDDA VSS IN IREF PD TE LP BP HP SLICE

* BLOCKS
xbias IREF vbn vbnc PD VDDA VSS bias
xsection IN BP LP HP SLICE vcm r1n dnq xpq vcp vnc vcpt vnct vbn TE PD VDDA VSS section

* GMQ'S BP COPY
* 1:1, a third of BP's damping in filter mode; gmX's two units carry the rest, so that no single
* unit's gm error sets Q (gmQ's copy at 1.96:1 alone gave Q 1.71-2.20 over 30 samples at ss, 1.62 V, -20 C,
* R and C low)
xrqbp VDDA sqbp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqbp yqbp dnq sqbp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqbp BP vcp yqbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnqbp tqbp VSS VSS sky130_fd_pr__res_high_po w=1 l=68
xnmqbp zqbp xpq tqbp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncqbp BP vnc zqbp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PASSIVES
* C1, C2: 8.0 pF = gmA/w0 at 2.0 MHz; 10 pF needed 30 uA at 2.5 MHz (ss, 1.62 V, 85 C), where the units'
* tails left saturation; bottom plate (c1) on VSS so its parasitic is grounded
xc1 BP VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc2 LP VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* R1: 195 kohm, a tenth of BP's damping; gmQ and gmX carry the rest as a gm ratio, so Q holds over the
* kit's R and C corners and over the tuning range
xr1 BP r1n VSS sky130_fd_pr__res_high_po w=1 l=600
* R2: 1/gmA = 8.0 kohm, sets the HP gain
xr2 HP vcm VSS sky130_fd_pr__res_high_po w=1 l=28.3

* ESTIMATED WIRE LOADS
* bias nets from the bias leaf to the section, 200 and 150 um met1
cw_vbn vbn VSS 40f
cw_vbnc vbnc VSS 30f
.ends cisquad

.include section.spice
