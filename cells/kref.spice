.subckt kref VBK PD VBN VDDA VSS

* Test-mode reference current I_K = VDDA/(2 R_K), about 2.3 uA at 1.8 V (typical), on VBK as the gate of a
* unit-sink diode. The amplitude loop's reference and the slicer's hysteresis are I_K times a res_high_po of
* the same width, so both are VDDA times a ratio of like resistors: neither follows the kit's R corner.
* On whenever PD is low, filter mode too (about 8 uA), so that VBK stands settled at every TE rise: the
* slicer gates it with TE itself. In power-down no current and VBK at VSS.

* ENABLE
* EN = not PD; PD itself opens the rail and clamps VBK; l=0.5 for pA off leakage
xi1n en PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p en PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* switched rail for the OTA and M_K: regular pfet, fA off; w=4: under 10 mV at about 7 uA
xhdr vdk PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V_K = VDDA/2
* two segments like R_K (w=0.35 l=388, about 360 kohm): the divider draws I_K itself, so its bottom switch
* and R_K's carry the same current through the same device and their drops cancel in V_K - V(VRB)
xra VDDA vk VSS sky130_fd_pr__res_high_po w=0.35 l=388
xrb vk vkb VSS sky130_fd_pr__res_high_po w=0.35 l=388
xsa vkb en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_K: w=0.35, the width of the loop's and slicer's resistors, so that their ratio is one of lengths
xrk vr vrb VSS sky130_fd_pr__res_high_po w=0.35 l=388
xsk vrb en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA: holds V(VR) at V_K
* tail w=0.5 l=4: 1/8 of a unit sink, 0.2-0.7 uA over the tuning span, with a series switch
xtl t VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts ts en t VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt pair w=2 l=1: VGS under 0.55 V leaves the tail 0.3 V at V_K = 0.81 V; offset (a few mV) is under
* 0.5% of V_K. VR on the diode side: O rises with VR, and M_K inverts, so the loop is negative
xm1 d1 vr ts VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 o vk ts VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror load w=1 l=2: O sits near D1 (1.1-1.3 V), under M_K's gate level
xm3 d1 d1 vdk VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 o d1 vdk VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CC 12 x 12 um MIM, about 0.3 pF from O to VR across M_K (Miller): phase margin 56-66 deg at IREF 22 uA and
* 79-82 deg at 5 uA over the corners and crossings (kref_loop); 0.8 pF from O to the rail gave as much margin
* but slewed for 2-4 us after the enable, since the tail is 0.2-0.7 uA; the Miller capacitor swings VR with O
* and settles within 1.9 us of PD falling at slow with IREF 5 uA
xcc vr o sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* O to the rail when off, so M_K and its copy stay off
xoff o en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I_K AND ITS COPY
* lvt w=4 l=2: VSG about 0.5 V; l=2 for output resistance, since VR (0.9 V) and VBK (0.7 V) differ. l=8
* (for a tighter copy) put 0.3 pF more on O: phase margin 36-47 deg at IREF 22 uA, and l=4 48-57 deg
xmk vr o vdk VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc VBK o vdk VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBK: a unit-sink diode (w=2 l=2), so every unit sink on VBK carries I_K
xdk VBK VBK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpd VBK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* 0.2 fF/um; VBK runs to the amplitude loop and the slicer, 150 um met1
cw_vbk VBK VSS 30f
.ends kref
