.subckt vcm VCM PD VDDA VSS

* PD INVERTER
* l=0.5: pA off leakage at ff, 85 C
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DIVIDER
* opened at both ends in PD; under 1 mV across the switch at 3.3 uA
xdsp dt PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 260 + 282 kohm, 3.3 uA at 1.8 V: VCM = 0.52 VDDA, for the units' tails at the span's top (ss, 85 C) against
* the input pairs' VDS at ss, -20 C, where the PMOS diodes hold the pair drains near 0.42 V
xr1 dt ref VSS sky130_fd_pr__res_high_po w=0.35 l=278.4
xr2 ref db VSS sky130_fd_pr__res_high_po w=0.35 l=301.6
xdsn db pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffer input held in PD
xdpd ref PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BUFFER
xamp VCM VCM ref PD VDDA VSS vcm_amp
.ends vcm

* Output and inverting input are separate ports so that a bench can open the loop.
.subckt vcm_amp OUT FB REF PD VDDA VSS

* SWITCHED RAIL
* header: regular pfet, l=0.5: 17 fA/um off at ff, 85 C, so the leaky lvt PMOS below it draw nothing in PD;
* w=20: 26 mV drop at 57 uA; PMOS bodies at VDDA so nothing forward-biases while VDDV floats in PD
xhdr vddv PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BIAS
* res_high_po 511 kohm (w=0.35 l=550) into a diode: Ib = 2.0 uA at typical, 1.5 slow, 2.6 fast;
* independent of IREF, and no start-up circuit needed
xrb vddv nb VSS sky130_fd_pr__res_high_po w=0.35 l=550
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpd nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST STAGE
* tail w=16 l=2, 8 x Ib (18 uA at typical); input lvt w=8 l=1: gm 156 uS, tail VDS 0.19 V at slow
xt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xi1 x REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2 y FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load, lvt w=16 l=2: low VDSAT, as X sits only 0.3 V under the rail at fast; l=2 for gain at X
xl2 y y vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xl1 x y vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS BIAS
* an Ib copy into a w=8 l=1 lvt diode (pb)
xpbn pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbp pb pb vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CLASS-AB CONTROL
* class-AB control (floating pair between the output gates X and NG): Ib from the top, Ib out at the bottom
xitop x pb vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibot ng nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floating pair, each sized as its replica in the stacks below (Ib/2 each nominal; the split moves with corner)
xfb2 x vbn2 ng VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1 ng vbp2 x VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN2 stack, Ib/2: replica of xfb2 on a replica of xmn at 1/13 of its width (translinear loop sets the idle)
xs1p vbn2 pb vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1a vbn2 vbn2 n1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBP2 stack, Ib/2: replica of xmp at 1/20 of its width, then of xfb1 (second translinear loop)
xs2a p1 p1 vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2b vbp2 vbp2 p1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n vbp2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* 27 uA idle at typical (15 slow, 44 fast); lvt for headroom, gm 0.37 + 0.47 mS; l=0.5 so the
* replicas track DIBL; xmp w=60: gm, with VSG still 0.3 V at fast for the load mirror's VSD
xmp OUT x vddv VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmn OUT ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* COMPENSATION
* Miller on both output gates: 10 x 10 um MIM (0.2 pF) each: PM 54 deg with slow devices and
* R and C low, 67-68 deg at the locked corners, with 1.35 pF and the R1, R2 load (9 x 9 um gave 44.9 deg
* there); res_high_po w=1 l=60 (19.5 kohm) puts the zero in the left half plane; xcb (8 x 8 um, 0.13 pF)
* makes NG follow X at high frequency whatever the class-AB split at that corner (+4 deg)
xrz1 x cz1 VSS sky130_fd_pr__res_high_po w=1 l=60
xcc1 cz1 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz2 ng cz2 VSS sky130_fd_pr__res_high_po w=1 l=60
xcc2 cz2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb x ng sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* POWER-DOWN CLAMPS
xclp OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngpd ng PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vcm_amp
