.subckt cisquad4 VDDA VSS IN IREF PD TE SEL LP BP HP BP_A SLICE

* BLOCKS
* One bias for both sections, so their gm is the same and the stagger is a capacitor ratio that holds over
* IREF, corners and temperature.
xbias IREF vbn vbnc PD VDDA VSS bias
xsection_a IN BP_A lp_a hp_a slice_a vcm_a r1n_a dnq_a xpq_a vcp_a vnc_a vcpt_a vnct_a vbn te_a PD VDDA VSS section
xsection_b BP_A BP LP HP slice_b vcm_b r1n_b dnq_b xpq_b vcp_b vnc_b vcpt_b vnct_b vbn te_b PD VDDA VSS section
* test selection (C-2): SEL latched while TE is low or PD is high, so the sections swap only across a TE
* fall, which clears the counter; TE_A = TE & !SEL, TE_B = TE & SEL with SEL latched; SLICE = SLICE_A | SLICE_B,
* the unselected section's slicer being off and at 0
xtestsel TE SEL PD slice_a slice_b te_a te_b SLICE VDDA VSS testsel

* SECTION A (2.391 MHz, Q = 2.87)
* Node totals from each section's resonance shift (cascade_terms, typical): BP_A carries 1.74 pF beyond C1
* (lead capacitor share, gates, wiring and section B's input), LP_A 0.45 pF beyond C2.
* C1, C2: 56.21 um, 6.35 pF each; BP_A 8.09 pF and LP_A 6.80 pF in all. With B's, the sections' own AC centres
* stand at 1.429. The node totals stand at 1.449: the 1.3% between them is not a fixed capacitance, so the
* sizes were set on the centres.
xc1_a BP_A VSS sky130_fd_pr__cap_mim_m3_1 w=56.21 l=56.21
xc2_a lp_a VSS sky130_fd_pr__cap_mim_m3_1 w=56.21 l=56.21
* R1: 390 kohm, 0.023 gmA, so the kit's R corner moves Q by about 1%; open in test mode
xr1_a BP_A r1n_a VSS sky130_fd_pr__res_high_po w=1 l=1200
* R2: 1/gmA = 8.0 kohm, sets the HP gain; gmA as in CISQUAD
xr2_a hp_a vcm_a VSS sky130_fd_pr__res_high_po w=1 l=28.3

* SECTION A, GMQ'S BP COPY
* 0.52:1 always on: with gmX's always-on copy (0.2 gmA) and R1, Q 2.875 measured (0.55:1 gave 2.82)
xrqbp_a VDDA sqbp_a VSS sky130_fd_pr__res_high_po w=0.52 l=20
xpmqbp_a yqbp_a dnq_a sqbp_a VDDA sky130_fd_pr__pfet_01v8 w=1.04 l=0.25 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xpcqbp_a BP_A vcp_a yqbp_a VDDA sky130_fd_pr__pfet_01v8_lvt w=1.04 l=0.5 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xrnqbp_a tqbp_a VSS VSS sky130_fd_pr__res_high_po w=0.52 l=68
xnmqbp_a zqbp_a xpq_a tqbp_a VSS sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.5 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xncqbp_a BP_A vnc_a zqbp_a VSS sky130_fd_pr__nfet_01v8 w=1.04 l=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* 0.48:1 in test mode alone (cascodes on VCPT, VNCT): the two add to CISQUAD's 1:1, so with R1 open the
* test-mode damping and excess gain are CISQUAD's
xrqtp_a VDDA sqtp_a VSS sky130_fd_pr__res_high_po w=0.48 l=20
xpmqtp_a yqtp_a dnq_a sqtp_a VDDA sky130_fd_pr__pfet_01v8 w=0.96 l=0.25 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xpcqtp_a BP_A vcpt_a yqtp_a VDDA sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrnqtp_a tqtp_a VSS VSS sky130_fd_pr__res_high_po w=0.48 l=68
xnmqtp_a zqtp_a xpq_a tqtp_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xncqtp_a BP_A vnct_a zqtp_a VSS sky130_fd_pr__nfet_01v8 w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5

* SECTION B (1.673 MHz, Q = 2.87)
* Measured as for A: BP carries 1.55 pF beyond C1 (lead capacitor share, gates, wiring and the next-stage
* gate), LP 0.54 pF beyond C2.
* C1, C2: 69.53 um, 9.71 pF each; BP 11.26 pF and LP 10.25 pF in all
xc1_b BP VSS sky130_fd_pr__cap_mim_m3_1 w=69.53 l=69.53
xc2_b LP VSS sky130_fd_pr__cap_mim_m3_1 w=69.53 l=69.53
* R1: 390 kohm, as in A
xr1_b BP r1n_b VSS sky130_fd_pr__res_high_po w=1 l=1200
* R2: 1/gmA = 8.0 kohm
xr2_b HP vcm_b VSS sky130_fd_pr__res_high_po w=1 l=28.3

* SECTION B, GMQ'S BP COPY
* 0.455:1 always on: Q 2.878 measured (0.48:1 gave 2.83); B's node ratio C1/C2 is nearer 1 than A's, so
* it needs less damping for the same Q
xrqbp_b VDDA sqbp_b VSS sky130_fd_pr__res_high_po w=0.455 l=20
xpmqbp_b yqbp_b dnq_b sqbp_b VDDA sky130_fd_pr__pfet_01v8 w=0.91 l=0.25 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xpcqbp_b BP vcp_b yqbp_b VDDA sky130_fd_pr__pfet_01v8_lvt w=0.91 l=0.5 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xrnqbp_b tqbp_b VSS VSS sky130_fd_pr__res_high_po w=0.455 l=68
xnmqbp_b zqbp_b xpq_b tqbp_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.91 l=0.5 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xncqbp_b BP vnc_b zqbp_b VSS sky130_fd_pr__nfet_01v8 w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
* 0.545:1 in test mode alone, to CISQUAD's 1:1
xrqtp_b VDDA sqtp_b VSS sky130_fd_pr__res_high_po w=0.545 l=20
xpmqtp_b yqtp_b dnq_b sqtp_b VDDA sky130_fd_pr__pfet_01v8 w=1.09 l=0.25 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xpcqtp_b BP vcpt_b yqtp_b VDDA sky130_fd_pr__pfet_01v8_lvt w=1.09 l=0.5 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xrnqtp_b tqtp_b VSS VSS sky130_fd_pr__res_high_po w=0.545 l=68
xnmqtp_b zqtp_b xpq_b tqtp_b VSS sky130_fd_pr__nfet_01v8_lvt w=1.09 l=0.5 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xncqtp_b BP vnct_b zqtp_b VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76

* ESTIMATED WIRE LOADS
* VBN: the bias leaf to both sections, 400 um met1
cw_vbn vbn VSS 80f
cw_vbnc vbnc VSS 30f
* BP_A: section A's BP to section B's input, 100 um met2
cw_bp_a BP_A VSS 20f
* the slicers to testsel's OR2, 100 um met1 each
cw_slice_a slice_a VSS 20f
cw_slice_b slice_b VSS 20f
* TE_A, TE_B: testsel to each section's TE inputs, 150 um met1 each
cw_te_a te_a VSS 30f
cw_te_b te_b VSS 30f
.ends cisquad4

.include section.spice
