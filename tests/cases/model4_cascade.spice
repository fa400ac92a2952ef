* A stand-in for the cascade's cells with round sizes, for cisquad.model4_bench's netlist reading: a section
* cell, a single-section top with a 1:1 gmQ BP copy (2 um each way), and a two-section top whose section B
* is written first. A's copy is 0.5:1 always on and 0.5:1 in test mode, B's 0.25:1 and 0.75:1. A's BP
* carries a 20 fF wire load and its C1 runs onto a continuation line; B's LP carries 10 fF.

.subckt section IN BP LP HP SLICE VCM R1N DNQ XPQ VCP VNC VCPT VNCT VBN TE PD VDDA VSS
r1 IN BP 1k
.ends section

.subckt single VDDA VSS IN IREF PD TE LP BP HP SLICE
xsection IN BP LP HP SLICE vcm r1n dnq xpq vcp vnc vcpt vnct vbn TE PD VDDA VSS section
xpcopy BP vcp ycopy VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xncopy BP vnc zcopy VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xc1 BP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 LP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr1 BP r1n VSS sky130_fd_pr__res_high_po w=1 l=500
xr2 HP vcm VSS sky130_fd_pr__res_high_po w=1 l=25
.ends single

.subckt pair VDDA VSS IN IREF PD TE_A TE_B LP BP HP BP_A SLICE
XSECTION_B BP_A BP LP HP slice_b vcm_b r1n_b dnq_b xpq_b vcp_b vnc_b vcpt_b vnct_b vbn TE_B PD VDDA VSS section
xsection_a IN BP_A lp_a hp_a slice_a vcm_a r1n_a dnq_a xpq_a vcp_a vnc_a vcpt_a vnct_a vbn TE_A PD VDDA VSS section

* SECTION A
xc1_a BP_A VSS sky130_fd_pr__cap_mim_m3_1 w=40
+ l=40
xc2_a lp_a VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xr1_a BP_A r1n_a VSS sky130_fd_pr__res_high_po w=1 l=1000
xr2_a hp_a vcm_a VSS sky130_fd_pr__res_high_po w=1 l=25
xpon_a BP_A vcp_a yon_a VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xnon_a BP_A vnc_a zon_a VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xpte_a BP_A vcpt_a yte_a VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xnte_a BP_A vnct_a zte_a VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* SECTION B
xc1_b BP VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xc2_b LP VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xr1_b BP r1n_b VSS sky130_fd_pr__res_high_po w=1 l=1000
xr2_b HP vcm_b VSS sky130_fd_pr__res_high_po w=1 l=25
xpon_b BP vcp_b yon_b VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
xnon_b BP vnc_b zon_b VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
xpte_b BP vcpt_b yte_b VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5
xnte_b BP vnct_b zte_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1

* WIRE LOADS
cw_bp_a BP_A VSS 20f
cw_lp LP VSS 0.01p
cw_vbn vbn VSS 80f
.ends pair
