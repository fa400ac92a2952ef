.subckt testsel TE SEL PD SLICE_A SLICE_B TE_A TE_B SLICE VDDA VSS

* LATCH ENABLE
* enb = !TE | PD: transparent; en = TE & !PD: holds
* L = 0.5 in all the static logic: pA off leakage at ff, 85 C; pmos twice the nmos, series nmos doubled
xpd_n  pdb PD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p  pdb PD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeb_na enb TE  nm   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeb_nb nm  pdb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeb_pa enb TE  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeb_pb enb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n  en  enb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p  en  enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SEL LATCH
* slb = !SEL while transparent. Clocked inverters: input and feedback never fight, so no ratio to size.
* input, on while enb is high; its clocked pair next to slb: a SEL edge while holding moves only ni_p, ni_n
xli_pd ni_p SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xli_pc slb  en  ni_p VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xli_nc slb  enb ni_n VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xli_nd ni_n SEL VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback, on while en is high: holds slb from sl
xlf_pd nf_p sl  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlf_pc slb  enb nf_p VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlf_nc slb  en  nf_n VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlf_nd nf_n sl  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sl = SEL held; sln its complement, so that slb carries one gate and no output
xsl_n  sl  slb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_p  sl  slb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsln_n sln sl  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsln_p sln sl  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SECTION TEST ENABLES
* TE_A = TE & !sl, TE_B = TE & sl: nand2 and inverter each
* TE goes to both nands directly. After a TE fall the latch opens through enb and moves sl or sln three
* stages later, when TE already holds both nands high, so neither output pulses as the selection swaps.
xta_na tab TE  ma   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xta_nb ma  sln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xta_pa tab TE  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xta_pb tab sln VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb_na tbb TE  mb   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb_nb mb  sl  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb_pa tbb TE  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb_pb tbb sl  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverters: a section's TE inputs, about 100 fF with their wire; edges of a few ns are plenty
xoa_n  TE_A tab VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoa_p  TE_A tab VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xob_n  TE_B tbb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob_p  TE_B tbb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SLICE OR2
* nor2 and inverter; SLICE drives a counter input and its wire, about 10 fF
* pmos L = 0.35 against PD leakage, nmos L = 0.15 for speed: 0.83 ns at ss, 1.62 V, -20 C
* nor pmos 1.26 in series against the inverter's 0.84: fall within 0.16 ns of rise, about 4 fF on each
* slicer's output
xor_na so  SLICE_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_nb so  SLICE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor_pa mo  SLICE_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xor_pb so  SLICE_B mo  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xos_n  SLICE so VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xos_p  SLICE so VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ESTIMATED WIRE LOADS
* 0.2 fF/um, block about 15 x 10 um
cw_en  en  VSS 2f
cw_enb enb VSS 2f
cw_sl  sl  VSS 2f
cw_so  so  VSS 1f
.ends testsel
