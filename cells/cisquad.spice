.subckt cisquad VDDA VSS IN IREF PD TE LP BP HP SLICE

* BLOCKS
xbias IREF vbn vbnc PD VDDA VSS bias
xvcm vcm PD VDDA VSS vcm
xcore IN p w BP LP vcm vbn vagc TE PD dpa dna dpb dnb dpq dnq dpc dnc dpx dnx VDDA VSS vdga_core
xmirror dpa dna dpb dnb dpq dnq dpc dnc dpx dnx BP LP HP w vbn TE PD VDDA VSS vdga_mirror
* test mode's amplitude reference: the loop's reference and the slicer's hysteresis from I_K = VDDA/(2 R_K)
xkref vbk PD vbn VDDA VSS kref
* test mode's amplitude loop: BP and LP against a reference from I_K, trimming gmX's tails through VAGC
xagc BP LP vcm vagc vbn vbk TE PD rdy VDDA VSS agc
xslicer BP ref SLICE TE PD vbn vbk VDDA VSS slicer
* REF: BP's own mean, so that BP's DC offset (gmB's input offset) does not move the slicer
xbpref BP ref rdy TE PD VDDA VSS bpref
* test mode: R1 open and a further gmX copy on in its place, so the loop gain is a ratio of gms alone
xdamping r1n vcm TE PD VDDA VSS damping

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
* 0.2 fF/um over the expected run lengths; the drawn core brings its own wiring from extraction.

* BETWEEN LEAVES
* Routing from the core edge to the mirror leaf and between the other blocks. These stay.
* w: core edge to the mirror's w outputs and the lead capacitor, 50 um met2
cw_w w VSS 10f
* sensing nets: core edge to their diodes in the mirror leaf, 50 um met2 each
cw_dpa dpa VSS 10f
cw_dna dna VSS 10f
cw_dpb dpb VSS 10f
cw_dnb dnb VSS 10f
cw_dpq dpq VSS 10f
cw_dnq dnq VSS 10f
cw_dpc dpc VSS 10f
cw_dnc dnc VSS 10f
cw_dpx dpx VSS 10f
cw_dnx dnx VSS 10f
cw_bp BP VSS 40f
cw_lp LP VSS 25f
cw_hp HP VSS 20f
cw_vcm vcm VSS 60f
cw_vbn vbn VSS 40f
cw_vbnc vbnc VSS 30f
cw_slice SLICE VSS 10f
cw_ref ref VSS 20f
* rdy: bpref to the amplitude loop, 50 um met1
cw_rdy rdy VSS 10f
* VAGC: across the core array to gmX's tails, 100 um met2
cw_vagc vagc VSS 20f
.ends cisquad
