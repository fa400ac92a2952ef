.subckt slicer bp vcm slice te pd vbn vbk vdda vss

* ENABLE
* en = TE and not PD, static CMOS
* nmos W = 0.42, L = 0.15; pmos L = 0.35 (0.25 at the output): pfet_01v8 at L = 0.15 leaks 50 nA/um
* at fast (85 C), 200 nA in all, against 0.1 pA/um at L = 0.35; logic levels only, no speed needed
xte_p  teb te   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xte_n  teb te   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor2(teb, pd): series pmos doubled to 1.68 for a balanced trip point
xen_p1 en1 teb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xen_p2 en  pd   en1  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xen_n1 en  teb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n2 en  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRST STAGE
* Degenerated pair with a steered hysteresis current.
* Each source has its own tail of two unit sinks on VBN (2 x IREF/4); RD joins the sources. IH (one unit
* sink on VBK, I_K = VDDA/(2 R_K) from kref) goes to the REF side while SLICE is low and to the BP side while
* it is high, so the pair balances at BP - REF = +IH RD/2 going up and -IH RD/2 going down: +-12 to +-16 mV
* over the corners and the tuning span (slicer_trip), about a third of the held amplitude, and VDDA times
* a ratio of res_high_po lengths like the amplitude loop's reference. The oscillation then makes edges only once it
* has grown past the trip points, a few periods before its held amplitude, and a tone that rings down in
* the filter never does.
* 10 uA in the pair: its gm sets how fast node A crosses mid-rail; 5 uA was 3 ns slower at typical
xt1    t1  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2    t1  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3    t2  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4    t2  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth    th  vbk  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail switches, opened when off; L = 0.5: at L = 0.15 they leaked 100 nA at fast (85 C) in filter mode;
* W = 2 a unit pair: about 5 mV drop, so the sinks keep their 0.2 V
xts1   s1  en   t1   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts2   s2  en   t2   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsh   hs  en   th   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RD w=0.35 l=9.6, about 8.9 kohm: w=0.35 like R_K, so IH RD is VDDA times a ratio of lengths; at w=1
* l=19.4 on IREF/4 the trip points ran from 6-7 mV (1.5 MHz trim, fast) to 28 mV (2.5 MHz trim, slow)
xrd    s1  s2   vss  sky130_fd_pr__res_high_po w=0.35 l=9.6
* IH steering: B is SLICE's complement
xhr    s2  b    hs   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb    s1  slice hs  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, lvt: the lowest VGS in the kit, for tail room at VCM = 0.81 V (slow, -20 C)
* W = 8, L = 1: 8 um2 a device against offset; with the 2/2 mirror the trip points spread 3.5 mV sigma over
* 30 samples, where 8/0.5 and 1/0.5 gave 7.7 mV and one held oscillation of 26 mV made no edge. BP sees
* 14 fF off and 11 fF on (slicer_off)
xm1    d1  bp   s1   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2    a   vcm  s2   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load, lvt: |VGS| 0.3-0.65 V keeps A clear of the pair at 1.62 V
* W = 2, L = 2: area against offset; A moves slower, 69 ns from a 25 mV input at typical (47 ns at 1/0.5),
* the same on every edge
xm3    d1  d1   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4    a   d1   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* common source, a copy of the mirror diode (5 uA at balance)
xm5    b   a    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its sink: two unit sinks (5 uA), equal to M5 at balance, so B balances with BP = VCM and the static
* offset stays under 1 mV at every corner;
* switch as the tail's, half the width for half the current
xs1    sl  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2    sl  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xss    b   end  sl   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* B's sink waits for A: at enable A starts from VDDA, where M5 is off, and an early sink pulled B low for
* one false SLICE edge. Two slow inverters delay END by 50-100 ns, by which A has settled.
xed_p  enx  en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xed_n  enx  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.3 pF of gate on ENX, discharged by the long nmos
xed_c  vss  enx  vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xed2_p end  enx  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xed2_n end  enx  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFF STATE
* A and B pulled to VDDA (M5 off, inverter input high, SLICE = 0, nothing floats)
* minimum width: they only hold nodes whose current paths are open
xpa    a   en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb    b   en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
* B swings rail to rail, so no crowbar current at rest
* drives a counter input and a short wire (about 10 fF); small gates keep B light
* pmos L = 0.25: off-leakage 3 pA/um at fast (L = 0.35 slowed SLICE's rise by 3 ns, L = 0.15 leaks 80 nA)
xo_n   slice b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo_p   slice b  vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ESTIMATED WIRE LOADS
* 0.2 fF/um, block about 30 x 40 um. The slicer stays schematic, so these stay.
* d1: pair drain to the mirror diode and M4's gate, 10 um met1
cw_d1 d1 vss 2f
* a: pair drain, M4, M5's gate and its pull-up, 15 um met1
cw_a a vss 3f
* b: M5, its sink switch, the steering gate and the inverter, 20 um met1
cw_b b vss 4f
* s1, s2: pair sources to the ends of RD, 20 um met1 each
cw_s1 s1 vss 4f
cw_s2 s2 vss 4f
* hs: steering sources to the hysteresis switch, 10 um met1
cw_hs hs vss 2f
.ends slicer
