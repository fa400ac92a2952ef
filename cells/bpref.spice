.subckt bpref BP REF RDY TE PD VDDA VSS

* START DELAY
* RDY rises 1.8-2.7 us after PD falls (2 Mohm into 2 pF): with TE already high at release, R3 still
* precharges REF while the bias and VCM come up, and the amplitude loop waits in its precharged state;
* PD opens the resistor's rail
xsdp dtop PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsdr1 dtop dmid VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xsdr2 dmid dly VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xsdc dly VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xsdn dly PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L = 2 in the first inverter: little crossbar current on the slow ramp
xsi1n dlyb dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi1p dlyb dly VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi2n RDY dlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi2p RDY dlyb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PRECHARGE ENABLE
* BYP = not (TE and RDY): on in filter mode, in power-down and for the start delay, so REF sits on BP's DC
* level when TE rises; L = 0.5 against off leakage at ff, 85 C. RDY is low whenever PD is high.
xn1 byp TE nn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 nn RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 byp TE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 byp RDY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FILTER
* Test mode: two sections of about 1 us leave about 2% of BP's swing on REF at 2 MHz, where one section left
* 7% in quadrature, which pulled the count 1-2% through the dead-zone clamp that preceded the amplitude
* loop. Their Elmore delay, 3 us, is too slow to follow BP up from power-down, so outside test mode R3 also
* feeds REF.
* R1 1.08 Mohm: loads BP with about 1 uS at 2 MHz
xr1 BP refa VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xc1 refa VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* R2 1.08 Mohm, C2 1 pF: the slicer's gates couple a few percent of BP onto REF, in phase
xr2 refa REF VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xc2 REF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* PRECHARGE PATH
* R3 1.08 Mohm, switched at its REF end: a conductance, not a capacitance, on BP in filter mode, so f0 does
* not move between the modes; REF then settles with about 1 us. lvt nfet w=0.42 l=0.15 for the least charge
* onto REF when TE rises
xr3 BP ref3 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xs3 ref3 byp REF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bpref
