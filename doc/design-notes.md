
## bias, vcm, limiter

- bias, PD current 1.37 uA at fast. Cause: the pfet_01v8_lvt half of the IREF pin switch leaks 0.4 uA/um with
  VSG = 0 at ff, 85 C (l=0.35). Fix: nfet_01v8_lvt alone, l=0.5 (33 pA/um); PD current now 3 nA at fast.
- bias, pin at 1.25 V at IREF = 32 uA, slow, with that switch at w=10: its gate sees only 1.62 V less VBN.
  Fix: w=40 (0.87 V at 32 uA, slow; 1.3 nA off at fast).
- vcm, Zout flat at 220 ohm from DC to 2 MHz at fast. Cause: first-stage gain about 15: X sits 0.3 V under the
  rail at ff, 85 C and the mirror load and top current source sat at VSD = VDSAT. Fix: wider, lower-VDSAT
  loads (lvt w=16 l=2), top source l=1; 80 ohm at fast.
- vcm, a few mV of input offset after widening the class-AB top source alone: Itop 4 uA against Ibot 2 uA;
  the difference lands on X. Fix: both at Ib, sized together.
- vcm, NMOS output half barely driven at slow (v(NG)/v(X) = 0.15): the two translinear loops (PMOS, NMOS)
  split the floating pair unevenly as the corner moves. Fix (partial): 0.13 pF from X to NG; the split stays open.
- vcm, PM fell from 49 to 46 deg when the PMOS bodies went from the switched rail to VDDA (needed so no well
  floats in PD). Fix: Cc 9 x 9 um, Rz 19.5 kohm: 58-59 deg at every corner.
- vcm, PM 44.9 deg with slow devices and R and C low (ss, 1.62 V, -20 C, a crossing outside the locked
  corners). Cause: the MIM Miller capacitors 11.5% low raise the UGF towards the output pole, and the lower Rz
  moves the compensating zero up. A longer Rz only raised the UGF further (l = 80: 46.6 deg there, 39.5 deg at ss,
  1.98 V). Fix: Cc 10 x 10 um: 54.0 deg there, 62-81 deg at the other crossings, 67-68 deg at the locked
  corners; Zout at 2 MHz rises to 142 ohm at slow (budget 150 ohm).
- limiter, 1.3 uA drawn at BP = VCM in the first cut. Cause: the fixed PMOS reference (half the tail) came out
  20% high (narrow-width mismatch, w=2 against w=4) and the pair was not in weak inversion. Fix: mirror the BP
  side's own current into the VH side, so the knee is at i1 = i2 and needs no current ratio.
- limiter, upper clamp on at BP = VCM at fast. Cause: the rectifier node can only fall to the tail node, 0.49 V
  at fast, where a single regular nfet diode conducts. Fix: a two-diode stack (about 1 V) and a stacked clamp.
- limiter, 0.7 uA into BP in the dead zone at fast from an lvt PMOS clamp with VSG = 0. Fix: regular pfet_01v8.
- limiter, open: at 2 MHz the clamp current lags its DC value by 18-22 deg (limiter_tran). Cause: the rectifier
  nodes swing 0.5-1 V and are charged by the small difference current near the knee. Shorter clamp devices
  took it from 30 to 20 deg; a catch bias on those nodes, or a faster current rectifier, is the next step.

## slicer and counter

- **Slicer slow and amplitude-dependent.** Symptom: the first cut (tail 5 uA, mirror and M5 at W = 2, L = 1) had
  34 ns from BP rising to SLICE rising, and 6.7 ns more at 25 mV than at 60 mV (typical). Cause: node A carried the
  gate area of M5 and its Miller charge against a small pair current. Fix: mirror and M5 at W = 1, L = 0.5, tail
  10 uA: 9.6 / 7.9 ns at 25 / 60 mV.
- **Slicer leaked 200 nA when off.** Symptom: 117 nA (TE = 0) and 200 nA (PD) at fast, 85 C. Cause: pfet_01v8 at
  L = 0.15 leaks about 50 nA/um there (logic gates and the output inverter). Fix: pmos L = 0.35 in the gates and
  0.25 in the output inverter (0.35 cost 3 ns on SLICE's rise): 0.08 nA.
- **Tail under its 0.2 V at slow.** Symptom: with a W = 4 lvt pair the tail sat at 0.18 V at VCM = 0.81 V, -20 C.
  Cause: the pair's VGS at 5 uA per side. Fix: W = 8 (deeper weak inversion): 0.21 V; BP load 12 fF.
- **vlnggen wrote `.so`.** Symptom: no library after `make cosim`. Cause: vlnggen names it after the first `.v`
  argument; .sv sources leave the name empty. Fix: the Makefile renames `.so` to build/cosim/selftest_cosim.so.
- **Bench read its own scalar.** Symptom: `meas ... when v(done)=...` failed "out of interval". Cause: `let done = ...`
  made a vector `done` that v(done) then read; also `>` in a `let` is a redirect. Fix: names pass_q, done_q; `gt`.
- **Flip-flop budget missed: 34 against 25.** Cause: an exact timeout 4096 CLK from TE rise needs a 12-bit timer
  beside the 10-bit COUNT started at the 9th edge (their offset is free), plus 5 edge bits and 5 synchroniser bits.
  Kept at 34: a 24-flop variant whose timer restarts at the 9th edge would end up to 8192 CLK after TE, not 4096.
- **Randomised counter bench started with unknown outputs.** Its first measurement showed unknown outputs
  and no DONE. PD was declared high from time 0, and a level held from time 0 is no edge in simulation, so
  the asynchronous clear never acted. TE and PD now start unknown and take their clear values at 1 ns. In
  silicon the same start, TE high and PD low from power-up with no clear, leaves the registers at random
  values, and DONE can read 1 with a random PASS until TE falls or PD rises. The tester procedure powers up
  with PD high for this reason, and the reset test prints that case without counting it.
- **Randomised counter bench flagged every result as changed after DONE.** The output check ran 2 ps after
  DONE rose, before the result it compares against was stored 10 ps after DONE. The result is now stored
  1 ps after DONE rises and the outputs are checked 2 ps after they change.
- **Randomised counter bench took 25 s.** The reference model stepped through every CLK rise of a count (up
  to 4096), and every CLK edge drew its jitter from the random generator. The model now jumps from one SLICE
  edge's sampling window to the next, and the clock's half periods cycle through a 1024-entry table drawn
  once from the seed: under 5 s for 300 measurements.

## counter flow and power-down

- **The flow's last step never ended.** Symptom: the final report sat for 9 minutes at 1% CPU after
  "[ERROR GUI-0111] Timing pin clkload1/Y has a null net" and had to be stopped. Cause: the clock tree
  builder's dummy loads (clock inverters with no output net) stop the final report's image script, and the
  GUI it runs in then never exits. Fix: the tree is built with -dont_use_dummy_load.
- **The clock toggled a node inside the PD gate.** Symptom: synthesis mapped CLK & ~PD onto a nor2b_1 with CLK
  on B_N: 36 fJ a cycle at 0.9 ns edges, 0.30 uA at 16 MHz with PD high (Liberty, ff, 100 C). Cause: B_N
  drives an inverter inside the cell, which switches although the output is held. Fix: the gate is an
  and2b_1 placed by hand with CLK on B, a gate in its NAND stack. Its tables net to -0.1 fJ a cycle, so the
  clock's share is the pin's own 1.8 fF, 0.055 uA.
- **Power-down current over the limit once the counter is counted.** Symptom: pd at fast gives 1.061 uA
  against 1 uA: 0.005 uA analog, 1.001 uA leakage of the 179 cells of a quick synthesis and 0.055 uA for the
  clock pin, both from sky130_fd_sc_hd__ff_100C_1v95, the kit's ff file nearest 85 C and 1.98 V. The first
  routed counter leaked 1.70 uA on the same file. Cause: the routed netlist added 35 port buffers, a tree of
  clkbuf_16, half adders and repair buffers, and the file itself is far above the kit's own transistor
  models. With the kit's cell SPICE in ngspice at ff, 100 C, 1.95 V (one cell, inputs low) dfrtp_1 leaks
  1.31 nW against the file's 35.4 nW, inv_1 0.079 against 7.63 nW and nand2_1 0.010 against 4.39 nW. The
  synthesised counter as kit transistors at ff, 1.98 V, 85 C with PD high and the 16 MHz clock running draws
  0.0198 uA (the kit's cell SPICE carries no junction areas). Fix: no port buffers, a clkbuf_4 tree and no
  half-adder map bring the routed counter to 1.34 uA on that file; and since the specification takes this
  current on transistors, the pd bench became a command that runs the analog deck and then simulates the
  synthesised counter's kit cells at the same corner: 0.025 uA at fast (CI at 39a388a). The Liberty's
  figures are printed beside it as an estimate.

## vdga_core

- Mirror pole. Symptom: gmA and gmB lagged 5.3 deg at 2 MHz with pfet_01v8_lvt 4/2 sensing mirrors (a Q rise of
  about 20%). Cause: mirror gate capacitance against a few uA put the sensing pole near 20 MHz. Fix: short mirrors
  (pfet_01v8 1/0.25, nfet_01v8 1/0.25 a unit): -0.35 deg (core_gm).
- No cascode room with lvt mirrors. Symptom: at ff/85 C the diode-side low-voltage cascode had negative VDS - VDSAT;
  without it the short lvt copies ran 0.2 V below the diode's VSD and gm fell 11-25%. Cause: lvt |Vt| about 0.25 V
  hot. Fix: mirror devices pfet_01v8 (|Vt| 0.6-0.9 V) under lvt cascodes, both sides cascoded: margins 140 mV up.
- Output resistance. Symptom: BP 2.8 Mohm at 10 uA, so under 2 Mohm at the slow corner's 16 uA. Cause: lvt cascode
  4/0.35 had ro 88 kohm. Fix: cascode 4/0.5 and a larger mirror VSD (VCP stack b1 1.5/2): 4.2 Mohm (2.9 at 16 uA).
- Power-down leakage. Symptom: 0.12 uA in PD at fast. Cause: minimum-length logic devices off with 1.98 V across them
  at 85 C. Fix: logic and clamps at L = 0.5: 0.5 nA (core_pd).
- Test-mode pull. Symptom: oscillation 0.6% below the AC f0 beyond the growth term. Cause: W node (gmC gates, P
  through TGw) put P 1.75 ns behind BP. Fix: 0.5 pF MIM from BP to W (Cff = 2 CW, IREF-independent): 0.0-0.3 ns.
- Open: mismatch. Symptom: over 10 seeds at typical, sigma(gmQ/gmA) = 0.025 and sigma(beta) = 0.048. Cause: each
  A:1 pair sits on the flank of its tanh, so its own offset moves its gm; the doublet cancels only a common shift.
  Input devices twice as wide give 0.017 and 0.032 but expand gm 2% at slow; not yet resolved.

## limiter

- Thresholds around the wrong centre. Symptom: BP sat 28 mV above VDDA/2 (gmB offset) in one sample; the upper
  clamp held 7 mV and the slicer never fired. Cause: divider taps at VDDA/2 +- 34 mV, not at BP's own mean.
  Fix: port REF; two offset pairs, each a tail of IX (two unit sinks) and RD (res_high_po) between the sources,
  balanced at REF +- n IX RD/2.
- Clamp lagged 18-22 deg, period-2 amplitude at fast. Cause: the rectifier nodes swung 0.5-1 V on small
  difference currents and kept the last half-cycle. Fix: each rectifier node caught within 0.1-0.2 V by a diode
  and a replica-biased follower (Iq 50 nA), a 50 nA keep-alive in the sinking mirror, x8 unit copies of
  w=0.5: 2.6-4.7 deg at 30-60 mV (limiter_tran), periods equal within 0.05%.
- Dead zone leaked (N at 28 mV 37 uS) in the first caught version. Cause: below the knee the clamp current falls
  only as Iq^2/deficit, and Iq was 0.25 uA: narrow catch devices (w=0.5) against a wide replica (w=1.5) ran 5x
  the design Iq at fast. Fix: Iq 50 nA; replicas built of unit copies of the catch devices' own width.
- Output ratio 2.2 instead of 6. Cause: a w=2.52 output against a w=0.42 diode (narrow-width Vt). Fix: 8 unit
  copies of the diode.
- Lower knee softer than the upper. Cause: its catch follower's body on VDDA, so the clamp diode's current fell
  as excess^-0.75. Fix: follower body on its source, with its own replica: 1/excess.
- At fast the lower threshold moved to +19 mV. Cause: lvt catch diodes held the rectifier nodes 0.08 V under
  the rail at ff, 85 C; the mirror outputs left saturation. Fix: XCU narrow and long (VSG 0.29-0.69 V at Iq),
  XCL a regular pfet (which also puts YL at DL1's level: no VDS offset in the lower mirror and pair).
- In the whole circuit N was 20% under the bench (43 mV held where 39 was expected). Cause: 1.7 mV of 2-8 MHz
  ripple on the shared VBN modulating IX; found by replaying the circuit's BP, REF and VBN on the bench.
  Fix: 0.3 Mohm / 1.7 pF low-pass on the local VBN.
- REF load 52 fF. Cause: pair gates w=8 l=0.5 (w=8 l=1: 71 fF). Fix: w=6 l=0.5, 34-41 fF.
- Open: the thresholds scale with IREF R, and the whole circuit trims IREF to 11.7 (fast) to 15.9 uA (slow):
  25 to 39 mV. At the bench's IREF = 10 uA N(28 mV) <= 15 uS cannot hold with <= 60 mV at slow in the circuit;
  RD is centred for the circuit (held 27.5 / 39.9 / 50.2 mV, fast / typical / slow, present core).
- Open: 30 samples give 6 mV sigma a threshold (lvt pair 4.5 mV, its area capped by the REF load; PMOS mirror
  2.7 mV, its size capped by the lag); amplitude for N = 37 uS: 28.5 mV mean, 5.9 mV sigma (IREF 10 uA).
- Note: in the circuit REF carries 10-16% of BP at -47 to -50 deg (the 1 Mohm poly's own capacitance and the
  pair and slicer gates), not 8% in quadrature: the limiter sees 0.9 BP and its current leads BP by 7-10 deg,
  which pulls the count 0.4-2% low (most of the present -1.1 to -2.4% tracking error).
- Second cut, offset source. Symptom: sigma(BP - VCM) 16 mV over 30 samples. Cause (Vt sensitivity x kit sigma per
  device, core_offset): PMOS mirrors 11.9 mV, NMOS mirrors 11.0, input small halves 2.0, tails 1.1, big halves 1.0.
  Fix: NMOS mirrors nfet_01v8_lvt 1/0.5 over res_high_po (0.13 V): 2.3 mV; inputs 6/1.5; sigma now 7.6 mV.
- Wider inputs. Symptom: input halves 8/1 (twice W) gave gm +1.4% at 60 mV and HD3 -36 dBc at slow. Cause: deeper
  weak inversion narrows the tanh. Fix: area by length at the same W/L (6/1.5), A = 4.8: HD3 -46.9 dBc (core_lin).
- PMOS mirror degeneration. Symptom: pfet 1/0.5, or more than ~20 mV across a source resistor, put HD3 at -26 dBc
  (slow). Cause: pfet_01v8 VSG 1.16-1.32 V at ss/-20 C leaves ~50 mV above the input pairs. Fix: 2/0.25 over 20 mV
  only (11.9 to 7.6 mV); open: the 4 mV target needs ~0.2 V of PMOS degeneration the 1.62 V corner does not have.
- Follower-shifted diode. Symptom: an nfet follower from DP to the PMOS mirror gate (room for 0.2 V degeneration,
  3.3 mV estimated) left the diode-side cascode 0.1-0.4 V short at typical and hot. Cause: the follower's VGS does
  not fall with the pfet VSG when hot. Fix: dropped.
- NMOS cascode on VBNC. Symptom: degenerated NMOS mirrors at negative VDS - VDSAT at fast, 32 uA. Cause: VBNC
  holds 0.25 V over the sink while the resistor drop grows with IREF. Fix: own VNC from a replica branch (resistor,
  triode b7 0.5/3, diode); b7 1/2 had left 6-16 mV.
- Lead capacitor BP-LP. Symptom: 0.55 pF meant to cancel the 0.7-0.9 deg gm lags raised Q (2.43 to 2.49, slow/85 C).
  Cause: a floating cap also loads BP with -w0 Cf; with gmA = gmB the damping terms cancel. Fix: dropped; Q set by
  gmQ copied 1.2:1 (gmQ/gmA = 0.30): 1.71-2.17 over the corners.
- Open: ratio spread. sigma(beta) 0.036 and sigma(gmQ/gmA) 0.021 (ratios, 30 samples, 10 uA) against 0.01 and
  0.006: PMOS mirror gain errors and the small input halves' flank sensitivity dominate; same headroom limit.

## Whole circuit

- Slicer silent in a mismatch sample. Symptom: typical sample 2 of the first selftest run gave count = 0 and only
  one SLICE edge; BP held 7 mV peak. Cause: BP's DC is VCM plus gmB's input offset (sigma 16 mV over 30 samples
  then); the slicer compared BP with VCM and the limiter's thresholds sat at VDDA/2 +- 34 mV. Fix: REF, BP's own
  mean, made by bpref; slicer and limiter compare BP with REF.
- REF pulled the count. Symptom: with one 1 Mohm, 1 pF section REF carried 10% of BP at -37 deg, and the count
  read 1-2% low through the limiter. Cause: 7% of BP left in quadrature at 2 MHz plus the pairs' gate coupling.
  Fix: two sections and 1 pF at REF: about 2% left, the 7% gate coupling in phase.
- REF 80 mV short of BP when TE rose. Cause: the two sections' Elmore delay is 3-4 us, not 1 us (the second
  capacitor charges through the first resistor too). A bypass switch across the resistors was rejected because
  it hangs 3 pF on BP in filter mode only, which would move f0 between the modes by 13%. Fix: R3, a 1.08 Mohm
  precharge path switched off in test mode; REF within 0.3 mV of BP's mean at TE (a copy of the selftest
  deck that also saves REF, typical).
- Counted while still growing. Symptom: first selftest passes read 2-3% low with osc_settle 10 us. Cause: from a
  quiet filter the oscillation grows from microvolts for 7-9 us, and the slicer fired from the first millivolt,
  so the 8 ignored edges ended before the amplitude held. Fix: +-8 mV hysteresis in the slicer (a steered unit
  current through 6.4 kohm), so edges start near the held amplitude.
- False SLICE edge at enable. Cause: the slicer's node A starts at VDDA, so M5 is off when B's sink turns on.
  Fix: B's sink enabled 50-100 ns later through two slow inverters.
- Loop gain short at fast. Symptom: fast corner 1.15, and about 1.05 for a -3 sigma beta, so the oscillation
  needed over 10 us to start. Fix: gmC of 5 units, beta = 4/5.
- Bench: `source` of a file of .control lines replaced the circuit in ngspice, and a meas result vanished once
  a transient made a new plot. Fix: the trim loop is written in each deck; the trimmed frequency is kept in a
  `set` variable.
- Test mode from power-down is slow. Symptom: with TE already high when PD falls (settle_te), BP takes
  17.8 us (typical) to 20.0 us (slow) to come within 1 dB of its held amplitude, against 2.6 us from a TE rise.
  Cause: bpref precharges REF only outside test mode, so REF starts from VSS and reaches 0.80 V only about
  19 us after release (slow). Until then the limiter, referred to REF, pulls BP's mean down to 0.68 V and holds
  its swing under 7 mV. Fix: open (row settle_te_high pending). The amplitude loop below, while it was in the
  design, brought this to 8.5 us at slow with a start delay after PD that also held REF's precharge.

## vdga_core layout

The array is four rows of six slots, a dummy unit at each end of every row, in two bands: 215.9 x 74.4 um
(16,064 um2; one row was 560.7 x 30.8 um, 17,270 um2). Each band is two rows about one bus channel, and the
upper band is the lower one turned by 180 degrees about the array's centre, so gmA, gmB and gmX are exactly
common-centroid in x and y. The two rows of a band hold different groups, so each row's nets lie on its own
side of the channel and every drop is short; only VCM and VBN serve both rows, and they lie between the two
sets. The two channels are joined on met3 over the centre of the array. The control block and both gates sit
beside the lower band's P and W connectors; VCM runs between P and W, VBN between W and the sensing pairs.

| row, bottom to top | slots, left to right | drawn |
|---|---|---|
| 1 | D A A C C D | upright |
| 2 | D B B Q X D | turned |
| 3 | D X C B B D | upright |
| 4 | D C C A A D | turned |

The odd groups sit as near the centre as this grid allows: gmQ 14.4 um right of and 4.3 um below it (half a
slot pitch of 28.8 um, and half the 8.6 um between the device lines of rows 2 and 3), gmC's centroid 2.9 um
left and 0.9 um above it. On one row they were 14.4 and 2.9 um off, along x only.

| net | bus, both channels (um) | one row (um) | extracted wiring (fF) | one row (fF) |
|---|---|---|---|---|
| P | 141 | 486 | 74.8 | 103.2 |
| W | 189 | 428 | 89.0 | 96.9 |
| LP | 99 | 445 | 37.9 | 84.1 |
| BP | 209 | 392 | 84.2 | 110.5 |
| VCM | 198 | 387 | 164.7 | 148.3 |
| DPA, DNA | 102, 97 | 448, 443 | 46.7, 51.1 | 77.8, 84.3 |
| DPB, DNB | 102, 97 | 390, 385 | 40.7, 39.1 | 79.8, 80.9 |
| DPC, DNC | 102, 97 | 333, 328 | 55.7, 65.0 | 86.6, 97.8 |
| DPX, DNX | 102, 97 | 275, 270 | 23.6, 21.4 | 53.2, 53.4 |

Wiring is Magic's extraction in the analog configuration's run (each net's total to every other net and the
substrate). The whole circuit with the extracted core, typical, against one row: q 2.006 (2.004), f0
2.0152 MHz at IREF 13.645 uA (2.0145 MHz at 13.736 uA) from the q bench; cp 263.4 fF (291.5), beta lag 1.107 ns
(1.538) and beta_ac 0.7962 (0.7954) from core_lag; track_err_pct -3.03 (-3.86) and osc_err_pct -3.41 (-3.86) from
selftest, where the amplitude clamp's pull (L-1) still dominates.

- P and W cut off from the gates. Symptom: the first LVS gave 63 nets against 61, with the transmission gates'
  and clamps' P and W on nets of their own. Cause: the connector columns between the control block and the
  array had a via onto the control block's low buses only, not onto the array's P and W buses. Fix: a via at
  both ends of each connector.
- Q up by 7% once extracted. Symptom: the q bench at typical read 2.036 on the extracted core against 1.908
  on the schematic, and core_gm's gmA phase went from -0.82 to -1.84 deg. Cause: every array bus ran the whole
  520 um array at 0.7 um pitch, so each sensing net carried about 100 fF, 35-41 fF of it to its neighbours
  (P to W 41 fF, DPA to DNA 38 fF). The lag of gmA and gmB at the mirror inputs takes damping off BP. Fix: a
  1.4 um pitch, quiet nets (VBN, VAGC, VCM) between the signal nets and each bus only as long as its group:
  about 80 fF per sensing net, gmA phase -1.52 deg, q 2.004 at typical. What was left, the length of the
  gmA and gmB buses over a one-row common centroid, went with the four-row array.
- Split fingers are not the schematic's devices. Each W = 6 half is drawn as two W = 3 fingers and each
  W = 1.25 half as two W = 0.625 fingers, so that every unit is common-centroid by itself. The kit's models
  carry 8.4% less current per um at W = 3 than at W = 6 (1.5 um long, VGS 0.6 V, typical), and netgen merges
  the fingers, so only simulation shows it. core_gm at typical reads gmA 99.9 uS on the extracted core against
  97.5 uS on the schematic. The tuning absorbs the difference (q bench: IREF 13.74 against 13.83 uA for f0 at
  2.0 MHz), and beta and gmQ/gmA do not move (ratios, typical: beta 0.7980 against 0.7979, gmQ/gmA 0.2986 on
  both).
- Two rows on one channel left P's wiring where it was. The first redraw put two rows of ten slots about one
  shared channel, the top row turned about the centre. Point symmetry puts half of every group in the far row,
  so each net's drops from that row cross the whole 24 um channel: P's bus fell from 486 to 256 um, but its
  eight long drops gave back as much, and extracted P stayed at 103.6 fF (q 2.018, beta lag 1.566 ns at
  typical). gmQ moved to 19.6 um from the centre, half a pitch and half the 28.6 um row spacing away, and the
  top row had to be offset by 2.09 um so that drops of the two rows, which shared columns, fell between each
  other. Four rows in two bands, with different groups in the two rows of a band, give each row its own side
  of its channel, put gmQ beside the centre line and need no offset.
- Implant and via2 rules on the first four-row drawing. KLayout reported psdm.1 between the rails of rows 2
  and 3, whose p+ implants came 0.15 um apart (0.38 allowed), and via2.5 with Magic's via2.4a at every join: a
  0.34 um bus leaves 0.07 um of met2 round a via2 where 0.085 is needed on two adjacent sides (the KLayout rule's
  message names met3, its check is on met2). One p+ implant now spans both rails, and each via2 sits in 0.37 um
  pads of met2 and met3.
- Psdm flush with the rail taps' ends. Symptom: a KLayout deck with psd.5a (psdm at least 0.125 um past
  diffusion and tap) gave 8 markers, at both ends of each row's VSS tap and at the control block's left edge.
  Cause: the rail drew its psdm 0.125 um past the tap above and below but flush at its ends; within a row the
  units' taps abut, so only the array's ends showed it, and neither deck that signoff runs checks implant
  enclosure. Fix: psdm 0.125 um past the tap on all four sides, the control block's rail tap 0.125 um in from
  the block's edge, and layout/implants.py in `make test` (0 markers in CI at commit 6012923; the block stays 215.9 x 74.4 um).
- A slip in the group table can now short two nets. Units stand column over column, so a drop that reaches the
  wrong side of its channel runs into the other row's drop in that column: the planted fault with gmQ's inputs
  swapped shows in LVS as W shorted to VCM, not as one miswired device.


## amplitude control

The dead-zone clamp is replaced by block `agc`: a square-law detector on BP and LP against a replica at a
resistor-ratio reference, a PI filter, and a steered control current that sets the gmX tails through VAGC.

- Held 60 mV where the detector bench gave 42 mV (selftest, typical). Cause: the signal cells drained straight
  into VC (0.85 V) while the reference cells drained into a PMOS diode (1.1 V); the VDS difference and the
  copies' CLM shifted the current balance by about 10%. Fix: both cell groups drain into equal lvt diodes,
  l = 4 mirrors; with VC near an NMOS VGS the two PMOS copies also see the same VSD. Held 42.4 mV.
- Loop rang for 15 us and held 157 mV at slow. Cause: the first control path was a PMOS on VC in series with a
  unit-current PMOS limit and an nfet enable switch. Near the held point (0.6-0.8 of a unit) the series pair
  sat in its knee, so VAGC moved 10 mV for 120 mV on VC, and at 1.62 V the stack and the switch left no
  headroom. Fix: a 1.5-unit source into VAGC and an NMOS steering device on VC that takes the rest
  (IC = ILIM - IS), with the enable as a PMOS rail switch. Settle 5.0 us at typical, 5.5 us at slow.
- Power-down current 18 nA at fast (agc_off). Cause: the precharge rail was on whenever TE was low, so in PD
  the lvt replica sources leaked into the replica diodes. Fix: that rail is on in filter mode alone; 1.3 nA.
- The first loop-bench run never oscillated. Cause: PD was high at the time-zero point of the AC trim, so
  the trim ran on a dead circuit and left IREF at 10 uA. Fix: PD low during the trim, as in the selftest deck.
- Half of the first 10 mismatch samples failed (selftest, typical): three oscillations died after TE, two were
  held at 20-24 mV and one at 67 mV. Cause: the held amplitude moves about 1.6 mV for each mV of a cell's
  threshold shift and for each 1% of mirror error (a numpy model of the cells), and the first cut had 1/1 and
  4/1 pair devices (about 5 mV of offset) and 2/4 mirrors in weak inversion (5-7%), so the held point spread
  by about 20 mV sigma; where it fell below zero the loop took all of gmX and stopped the oscillation.
  Fix: pair devices 8/8 and 2/8 (about 1.5 mV), mirrors 0.5/12 out of weak inversion (about 1.3% a pair).
- Oscillation 1.3% under the AC centre at typical and slow, 1.6% at fast, with the loop adding no reactive
  current (2 f0 ripple on VAGC 0.09 mV, selftest typical). Cause: the test-mode lead capacitor from BP to W
  was sized before the wire loads on P, W and the gmA sensing nets were estimated, and those add about 1.7
  deg of lag to the P path. Fix: the lead capacitor from 1.45 to 3.2 pF (each pF moved the frequency by
  0.77%): -0.2 to +0.03% over the corners. It must be tuned again on the extracted core.
- The planted beta fault no longer applied. Cause: the patch was written against the core before the split
  into vdga_core and vdga_mirror. Fix: the patch adds the three gmC units to the split core; its effect is
  the same because the N = 5 sensing diodes take the current of all eight.
- With the larger devices, 3 of 10 mismatch samples still failed (selftest, typical): held at 15 and 18 mV,
  where the slicer lost edges and the count read 254 and 299, and at 24.5 mV, under the window; the others
  held 31.6-54.8 mV. Cause: the spread is still about 10 mV sigma, skewed downwards (squared offsets of BP,
  LP and the cells only lower the held point). Fix (partial): the reference raised to 23/643 of VCM, so the
  held amplitude is 44.7, 48.9 and 53.7 mV at slow, typical and fast.
- No oscillation with TE already high at power-down release (settle_te, slow, extracted core: BP held
  0.18 mV). Cause: the loop's control node was precharged only in filter mode, so with TE high from the start
  it came up from VSS and the full control current put all of gmX on BP. Fix (while the loop was in): a
  start delay (1 Mohm into 2 pF, about 1.5 us after PD falls) held the loop in its precharged state until the
  bias was up: 8.5 us at slow.
- Oscillation 0.61% under the AC centre at typical and slow and 1.10% at fast once the core was extracted,
  with the lead capacitor at 3.2 pF (selftest, extracted core, amplitude loop in). Cause: the drawn core's
  wiring on P, W and the sensing nets is not the estimate the capacitor was tuned on. Fix: 4.3 pF (0.77% a
  pF): +0.15, +0.12 and -0.31% at typical, slow and fast with the loop. The extracted core also raised Q at
  typical from 2.01 to 2.07, so R1 went back from 34.3 to 32.3 kohm: Q 2.006, 2.179 and 1.804 (q bench).
- The amplitude loop failed its mismatch record and was taken out. Symptom: 30 samples of selftest at
  typical on the extracted core (make mismatch, commit 1fc8400): 7 failed. Four held 0-33 mV, where the
  slicer lost edges and the count read 0 or 384-391, and two reached 60.3 and 62.3 mV in one period at the
  start of the count; the held amplitude spread 29.2-57.9 mV (7.5 mV sigma) over the other 25. Cause: the
  slicer's trip points lay up to 17 mV off BP's mean (its 1/0.5 mirror), and one sample's loop held only
  2-16 mV whatever was changed in the detector: pairs of 16:1, tails and mirrors of two to four times the
  area, and LP against its own mean all left that sample's error near the square of the held amplitude, and
  raising the hold put the fast corner over 60 mV. Fix: none in time. The dead-zone clamp stays, gmX is
  drawn but idle (VAGC at VSS). The loop's cell and benches are in the history at commit 5b0e8cc, the
  starting point for L-1.

## behavioural model

The model (cisquad/model.py) writes the biquad as nodal equations at BP, LP, HP and VCM: the kit's C1, C2,
R1 and R2 at the design's sizes, and the current that the other blocks deliver into each output for a volt at
IN, BP, LP and HP, taken at the operating point by the model bench's block decks. Transconductances carry
the transfer error of eq. 18 as a delay, and each output's own admittance is the parasitic R and C of
section 5.2. The paper's closed forms (eqs. 24-27) sit beside the nodal solution.

- Q from eq. 25 read 1.858 at typical against 1.992 on the transistors (model bench). Cause: eq. 25 has no
  transfer phase, and gmA and gmB lag by 1.75 and 1.46 ns at 2 MHz (1.3 and 1.1 deg), which takes about
  w0 C1 (phiA + phiB) of damping off BP. Fix: the nodal model keeps each gm's measured delay; its Q is
  within 1.2% of the transistors at every corner. The closed forms stay as printed figures.
- Large-signal DC sweeps took 90 s a corner. Cause: every DC point of the VDGA block (extracted core, bias
  cell, held outputs) starts with dynamic gmin stepping, as every operating point of this circuit does.
  Fix: each input ramped across +-0.4 V over 8 us in one transient, which starts from the last point; the
  deck takes 9 s.
- The first ramps gave gmA a slope of 240 uS where AC gave 135 uS, and 35 uA of offset mid-ramp. Two slips:
  the deck's operating IREF was read through a .csparam, which a reset evaluates again after the 32 uA
  alterparam, so the ramps ran at 32 uA; and the BP and LP sources' PWL ran from mid-rail at t = 0 to the
  start of their own ramps, so BP was moving while gmA was swept. Fix: IREF copied into a control variable
  before the loop; each source holds mid-rail until its ramp.
- A polynomial over the whole +-0.4 V ramp missed the slow corner's curves by 1-2% of their range (the pairs
  limit within 0.3 V). Fix: order 11 over +-0.3 V, within 0.5% of the range, and the harmonic balance stops
  with an error where a waveform leaves that span.
- The model's f0 sat 0.7-1.3% above the transistors at every corner, with R1 and R2 returned to ground.
  Cause: in the circuit they return to the vcm buffer (85 ohm at 2 MHz at typical), which gmB and gmQ use
  as their reference input, so HP's and BP's currents through R2 and R1 reach LP. Fix: VCM is a node of
  the model, and the block deck takes the buffer's impedance and what it passes to each output from a
  current into VCM; f0 is now 0.48% high at typical (model bench).

### Test-mode damping by gm ratios

- Count pulled by the clamp. Symptom: with the dead-zone clamp the oscillation sat -1.01, -1.94 and -0.06%
  from the AC centre (typical, slow, fast), H3 of BP reached -22.6 dBc at slow, and 13 of 30 mismatch samples
  at slow held BP over 60 mV (selftest, extracted core, commit e4beaec). Cause: in test mode the damping at BP
  was R1 with gmQ, so the loop gain beta gmA / (1/R1 + gmQ) followed R1 against the gms over the corners
  (excess gain 0.35 at fast to 0.67 at slow), and the clamp's current, leading BP by 7-10 deg, grew with the
  excess. Fix: in test mode a leaf `damping` opens R1 at its VCM end and passes VBN to the two gmX tails, whose
  copy into BP is cut to 3:4. The loop gain is then beta gmA / (gmQ + gmX), about 0.80 / 0.675 = 1.2 at every
  corner, so the clamp only absorbs a small and steady excess. osc_err +0.07, -0.37 and +0.33%, track +0.49,
  -0.30 and +0.38%, held 40, 51 and 30 mV (selftest, extracted core, commit 00f900e); Q in filter mode moved by
  under 0.5% (q bench: 1.995, 2.174, 1.792). The fast crossing with R and C high held 56.3 mV and passed
  (selftest on crossings/cisquad.crossings.toml, fast_rc_high), where it had held 70.8 mV.
- Start with TE already high grew slower. Symptom: settle_te at slow read 21.0 us against the own row's 20 us
  once the excess gain fell. Cause: REF is precharged only outside test mode, so with TE high at PD release it
  rose from VSS through the two 1 us sections for most of that time. Fix: a start delay in bpref (2 Mohm into
  2 pF, RDY about 3 us after PD falls) keeps R3 precharging REF while the bias and VCM come up: 16.5 us.
- Held amplitude at fast under the floor, and a thin start margin. Symptom: with the gmX copy at 3:4 (excess
  gain beta - (gmQ + gmX)/gmA of 0.11), seven mismatch samples at fast held BP at 20.0-36.6 mV and three gave
  pass = 0 under the 25 mV floor (selftest, fast); over 30 samples a corner the excess reached 0.026 at its
  least (sigma 0.042), so a few dies in a thousand would not oscillate at all, and one under 0.045 cannot
  grow from the slicer's 8 mV hysteresis to the clamp within the 8 ignored edges. Cause: the clamp's knee
  follows a unit current through res_high_po, so it sits at 20-24 mV at fast against about 45 mV at slow,
  and a small excess holds BP close to the knee. Fix: the copy to 2.6:4, excess 0.16: fast holds 33.4 mV
  and slow 52.8 mV (selftest, commit 09e0fa8), the excess is 0.087 at its least over 10 samples at each of the three
  corners (loop_gain), and the own row loop_excess holds it over 0.045. The price is the clamp's pull at slow:
  osc_err reads -0.73% there, against -0.37% with the 3:4 copy and -1.17% with 2.2:4 (excess 0.21). Open: a
  knee that does not follow IREF R over the corners.
- A quieter REF made the pull worse. Symptom: with bpref's two capacitors doubled to 2 pF, to halve the BP
  ripple on REF that puts the clamp's current ahead of BP, the slow corner read osc_err -1.48% with the held
  amplitude swinging 44.6-50.5 mV and H2 at -22 dBc (selftest, slow, excess 0.16). Cause: when the clamp
  starts, BP's mean moves, and the slower REF trails it through the count. Fix: none; the capacitors stay at
  1 pF.
- An oscillation with no edges. Symptom: mismatch sample 21 held BP at 26.5 mV at typical and made no SLICE
  edge, so the counter timed out (make mismatch, commit 09e0fa8); the same seed failed at fast. Cause: the
  slicer's offset, 7.7 mV sigma over 30 samples of a trip-point bench (its 8/0.5 input pair and 1/0.5 PMOS
  mirror), put the upper trip point above the held peak; node A swung only 0.33-1.0 V. Fix: input pair 8/1
  and mirror and second stage 2/2: 3.5 mV sigma, and the same sample makes edges at 26.6 mV (a replay of its
  deck). A now takes 69 ns from a 25 mV input at typical, against 47 ns, the same on every edge.

## Operating range

Runs named "explore" below used a scratch configuration of kind models with the sign-off configuration's
library and benches and 14 corners (the three locked ones, the crossings of crossings/cisquad.crossings.toml
and ss, 1.62 V, 85 C; tt, 1.62 V, 85 C; ff, 1.98 V, -20 C with R and C high; ss, 1.98 V, 85 C with R and C high),
on the extracted core; they are not committed.

- No headroom at the tuning top. Symptom: at ss, 1.62 V, 85 C the AC trim for 2.5 MHz set IREF 30.9 uA, where
  gmQ's PMOS cascode in the mirror leaf (xpcqxp) sat 287 mV out of saturation, Q read 2.51 and BP THD with
  50 mV in -22.6 dBc; 2.0 MHz there (21.0 uA) left the device at about 0 mV. Cause: C1 = C2 = 10 pF need that
  current, and the NMOS mirrors' degeneration and VDSAT at that current took the room that the PMOS cascodes
  needed. Fix: C1 = C2 = 8 pF (2.5 MHz at ss, 1.62 V, 85 C now needs 21.5 uA on the extracted core), the NMOS
  mirrors twice as wide over half the degeneration, VCM at 0.52 VDDA: least VDS - VDSAT 48 mV or more at the
  2.0 MHz trim and 52 mV or more at the 2.5 MHz trim at all 14 explore corners (headroom benches on the
  schematic, commit dc2ec67).
- A higher mid-rail cost THD cold. Symptom: with VCM at 0.56 VDDA for the PMOS cascodes' room, BP THD at ss,
  1.98 V, -20 C read about -36 dBc against -40 dBc at 0.50. Cause: the NMOS input pairs' tails lose the room
  that the PMOS side gains. Fix: 0.52 VDDA with C at 8 pF, which lowered the current instead.
- Q followed R1 over R, C and the tuning. Symptom: 30 mismatch samples of Q at ss, 1.62 V, -20 C with R and C
  low spanned 1.605-1.829 (sigma 0.059); at the 1.5 MHz trim at fast Q read 1.48 and 1.53, at the 2.5 MHz trim
  at slow 2.51. Cause: R1 carried about half of BP's damping, and that share goes as 1/(R1 gmA), which follows
  the kit's R and, as 1/f0, the tuning. Fix: gmQ's BP copy 1:1 and an always-on gmX copy 1.6:4 carry the
  damping as a gm ratio, R1 195 kohm (a tenth), and a further gmX copy 1.24:4 switched on in test mode keeps
  the test-mode excess at 0.16. Q 1.82-2.19 over the 14 explore corners at the 1.5, 2.0 and 2.5 MHz trims
  (q bench); at the slow crossing with R and C low, 30 samples of q read 1.79-2.15 (sigma 0.088) before the
  kref change (make mismatch records in "Mismatch records" hold the figure at the recorded commit).
- A damping copy of one unit spread too far. Symptom: with gmQ's BP copy on a single narrow unit the same 30
  samples gave a Q sigma of 0.134. Cause: one small copy's mismatch is the whole damping. Fix: the copy on
  devices of two unit widths (w=2), sigma 0.088.
- The model read stale passives. Symptom: model_f0 missed its 5% once C and R changed (a whole sign-off run
  before commit 5d90d48). Cause: benches/model_gm.sp held C1, C2, R1 and R2 at their old sizes. Fix: the
  design's sizes there; model_f0 now reads +0.66 to +0.90% at the three corners.
- The clamp's knee followed IREF times R. Symptom: the held test-mode amplitude ran from 35.2 mV (fast) to
  54.0 mV (slow), 66.9 mV at ss, 1.62 V, 85 C with R and C high (osc_err -1.61%, pass = 0) and 60.1 mV at ff,
  1.98 V, 85 C with R and C high (pass = 0); the slicer's trip points, a unit current through RD as well,
  reached about 28 mV at the 2.5 MHz trim at slow and fell to 6-7 mV at the 1.5 MHz trim at fast. Cause: both
  thresholds were a copy of IREF/4 through res_high_po, and IREF follows C, the kit's gm/I, the trim target and
  temperature. Fix: a reference leaf, kref, holds R_K (res_high_po, w=0.35) at VDDA/2 with an OTA and gives
  I_K = VDDA/(2 R_K) on VBK; the limiter's tails and catch biases and the slicer's hysteresis current run from
  VBK, so the knee and the trip points are VDDA times a ratio of res_high_po lengths of one width. RDU and RDL
  went to 9.4 and 11.55 um (w=0.35) and the slicer's RD to w=0.35 l=9.6 (+-12 to +-16 mV, slicer_trip at both
  span ends' IREF). Held amplitude 36.2-49.7 mV with osc_err -0.38 to +0.46% at all 14 explore corners at the
  2.0 MHz trim (with kref still switched by TE), and 35.2-53.4 mV with pass = 1 at all 14 at both the 1.5 and
  the 2.5 MHz trims (selftest, explore).
- The first kref slewed for microseconds, and was switched by TE. Symptom: I_K came within 2% of its final
  value 1.5-4.4 us after its enable (kref_loop, IREF 5-22 uA); a fresh review of the change found that the
  oscillation would grow with no knee and no hysteresis for that time after every TE rise. Cause: 0.8 pF from
  the OTA's output to the rail, charged by a tail of 0.2-0.7 uA (1/8 of a unit sink) over a 0.7 V swing, and
  an enable on TE. Fix: a 0.3 pF Miller capacitor across M_K (O to VR), phase margin 60-81 deg at IREF 5 and
  22 uA; kref on whenever PD is low, so VBK stands settled at every TE rise (about 8 uA in filter mode); I_K
  settles within 1.9 us of PD falling at slow, before bpref's start delay ends (kref_loop, three corners).
- A longer M_K lost phase margin. Symptom: with M_K and its copy at l=8 (to tighten the copy) the phase
  margin at IREF 22 uA fell to 36-47 deg, and at l=4 to 48-57 deg (kref_loop). Cause: the larger gate on the
  OTA's output. Fix: l=2 stays.
- Larger limiter pairs coupled BP onto REF. Symptom: with 12/1 input pairs, 4/4 mirrors and four-sink tails
  (for half the offset at the same speed) the held amplitude's spread over 12 samples at fast fell from
  25.6-51.7 mV (sigma 8.4) to 43.6-58.6 mV (sigma 5.3), but the nominal fast corner held 53.2 mV with osc_err
  -0.81% and H2 -25 dBc, and ff, 1.98 V, 85 C with R and C high held 55.8 mV (selftest, explore). Cause: four
  times the gate area on REF's side couples more of BP onto REF through the pair's common source (a fresh
  review measured the REF share going from 5.7% to 9.8%), which raises the held amplitude and the clamp's
  pull. Fix: none kept; the 6/0.5 pairs, 2/2 mirrors and two-sink tails stay, and the held amplitude's spread
  over mismatch stays open (signoff/pending).
- The test-mode frequency spreads over mismatch with the second harmonic. Symptom: 12 samples at fast gave
  osc_err -2.51 to +0.80% (sigma 1.04) with H2 of BP up to -19.9 dBc in the worst samples (selftest, explore,
  kref design); the same seeds gave -3.37 to +0.44% with the larger limiter pairs above, so the limiter's input
  offset is not its cause, and the excess gain of the same seeds (loop_gain, 0.118-0.233) does not order it
  either. Cause: not found; an asymmetric swing in the core under mismatch is the candidate that H2 points to.
  Fix: none yet (signoff/pending).
- Dies that hold under the floor. Symptom: over 30 mismatch samples the self-test fails in 1 at typical, 3 at
  slow and 4 at ss, 1.62 V, -20 C with R and C low, each with BP held at 19.3-23.4 mV, one of them making a
  single SLICE edge at 22 mV and no count (make mismatch, commit 0ad2ebc); the held amplitude's sigma is
  7.1-8.1 mV at each corner. Cause: the limiter's input offsets: 30 samples of limiter_df at typical spread
  the upper knee by 5.6 mV and the lower by 6.6 mV sigma, and the held amplitude follows the nearer knee; the
  slicer's trip points (about 13 mV at slow) then sit close to a low held peak. Fix: not yet; larger pairs
  cut the spread but couple BP onto REF (above). A buffered REF for the limiter's REF-side gates, so that
  their gate area no longer loads REF, is the next candidate (signoff/pending, amplitude_mismatch).
- A buffered REF for larger limiter pairs, tried at block level. Symptom: with the 12/1 pairs, 4/4 mirrors and
  four-sink tails above and a unity-gain follower (lvt 20/2 pair, lvt 4/4 mirror, two unit sinks on VBK)
  driving their REF-side gates, the knees at fast sat at +46.5 and -32.7 mV (vc_mv 6.9) against +35.7 and
  -32.8 mV with the landed limiter, and REF still saw 58-87 fF (limiter_df, limiter_off at the three corners,
  schematic). Cause: at 1.98 V and 85 C the larger pairs alone put the knees 4.3 mV off centre (the mirror's
  and pairs' VDS differences), and the follower's own systematic offset (its diode and output branches at
  different VDS) adds 2.6 mV; the held amplitude follows the nearer knee. Fix: none kept; the follower would
  need matched branch voltages (a cascoded or replica-biased mirror) before the whole circuit is worth a run.

## Test mode over mismatch: the amplitude loop

The dead-zone clamp is replaced by leaf `agc`. Square-law cells on BP and LP, each against that output's own
mean, are compared with two cells on a DC tap VTAP under VCM. Their difference drives a PI integrator (RZ
2 Mohm, CI 1 pF) and a steering pair that sets the control current IC into a diode on VAGC, the tails of
gmX. gmX's test-mode copy into BP went from 1.24:4 to 3.3:4, so a unit on the tails damps every sample
(excess about -0.1) and 0.3 of a unit starts it (+0.28, loop_gain). A one-sided fast path adds ten times
the detector's excess over 1.1 times its reference straight into VAGC. Outside test mode VAGC is VBN. The
runs below are `signoff sim` of selftest, or of a fixed-IREF test-mode transient and a linear AC probe kept
outside the project, at the corner named.

- Every unit's bias sagged in filter mode. Symptom: IREF for 2.0 MHz rose from 10.64 to 11.09 uA at
  typical and from 8.80 to 9.78 uA at fast with the first loop in, and the oscillation then read +2.6% and
  +7.6% against the AC centre. Cause: with the control rail open in filter mode, the VAGC copy's gate sat low
  and it conducted backwards from VAGC, which is VBN then, into the steering tail. Fix: the tail and floor
  sinks switched at their sources and the copy's gate held at VDDA outside test mode; IREF back to 10.70
  and 8.86 uA.
- The linear oscillation ran high. Symptom: with VAGC forced near the hold, the test-mode resonance sat 1.1%
  over the AC centre at typical and fast. Cause: the lead capacitor (4.3 pF) was tuned against the clamp's
  pull. Fix: 4.1 pF, set with the loop in at the held amplitude at the three corners.
- The fast path wound the integrator up. Symptom: at slow the first cut's fast path drove VG 330 mV over
  VCM, BP fell to 27 mV inside the count, and the envelope rang for 15 us. Cause: it fed VG, so it charged
  CI far past the hold. Fix: it feeds the VAGC diode directly, proportional and one-sided.
- The envelope rang at slow. Symptom: with RZ 0.5 Mohm (CI 0.7 or 1.4 pF) the held amplitude swung 38-46 mV
  with a 4 us period for 10 us after TE. Cause: the PI zero sat above the crossover. Fix: RZ 1 Mohm with CI
  0.7 pF and 0.1 pF on VG; held within 5 us of TE. The steering tail went from 0.8 to 1.0 unit at the same
  time, since at slow the pair held with f near 0.9, where the loop's gain halves.
- Too little phase margin at the span's ends. Symptom: after a step in the reference the envelope overshot
  47% at the 1.5 MHz trim and 39% at 2.5 MHz (agc_step, typical: 26 and 32 deg read on the second-order
  relation). Cause: the zero still sat near the crossover, and the 0.1 pF on VG with RZ added a pole near it.
  Fix: RZ 2 Mohm, CI 1 pF and nothing added on VG: 47.6 and 46.6 deg. RZ 1.5 Mohm with CI 1.5 pF gave 50 and
  56 deg, but the envelope was still moving 8 mV over the count at fast.
- H2 of BP reached -40 dBc. Symptom: H2 -40.2 to -46 dBc at the corners and span ends with RZ 1 Mohm.
  Cause: the cells compared BP and LP with VCM, so LP's DC offset (9 mV at typical) left an f0 term in the
  detector's current, which the proportional path put on VAGC. Fix: each cell compares its output with the
  output's own mean (1.08 Mohm into a capacitor); H2 -55 to -64 dBc.
- The fast path fired at TE. Symptom: with 2 pF on the means the oscillation started from a 300 mV
  excursion and died (a 4 us TE in the test-mode transient). Cause: the means took 10 us to follow BP and
  LP up from power-down, so the cells saw a large DC input. Fix: 0.22 pF (0.24 us): the mean's own f0
  ripple only scales the cell's input, and it follows power-up within about a microsecond.
- A mismatch sample died after TE. Symptom: sample 4 at typical made seven SLICE edges and no count; BP
  peaked at 70 mV and fell to a DC level. Cause: at TE its LP stepped about 150 mV, the detector wound VC
  0.7 V past VCM, IC sat at its ceiling and took 25 us to come back. Fix: VC held within a diode over VCM.
- The first ceiling would not converge. Symptom: every slow run stopped at 1.2-1.4 us, just after PD falls,
  with "timestep too small" at the IREF pin (selftest, settle_te). Cause: the ceiling was a PMOS follower on
  a replica at VCM + 120 mV, with an I_K copy and the replica's bodies on the switched rail; removing those
  seven devices alone let the run through, and bodies on their sources made the operating point fail. Fix:
  an lvt diode from VC to VCM, which clamps about 0.3 V over VCM, where the steering pair passes all of IT.
- The hold was chosen under the planned 60-90 mV. Symptom: the units' describing-function gm (core_df, at
  each corner's 2.0 MHz IREF) sags 0.34% at typical, 0.90% at fast and rises 0.15% at slow at 60 mV on BP,
  and the count reads that sag. Over the corners the oscillation read +0.13, +0.36 and -1.02% (typical,
  slow, fast) at a 60 mV hold, +0.42, +0.49 and -0.40% near 50 mV, and +0.29, +0.32 and -0.24% near 40 mV,
  against the own row's 0.5%. Cause: the fast corner's units compress most, and a hold from I_K alone follows
  VDDA (42, 50 and 57 mV at slow, typical and fast). Fix: a quarter unit of IREF beside I_K in the tap, which
  flattens the hold over the corners, and a hold near 45 mV at typical. The plan's 60-90 mV stays on the
  pending list.
- The hold spreads over mismatch. Symptom: over eight samples at typical the hold spread 30-66 mV with 4/4
  and 1/4 cells, 29-59 mV with 8/8 and 2/8, 17-45 mV with the signal cells sinking straight from VG and one
  degenerated reference mirror, and 35-58 mV with 16/8 and 4/8 cells (test-mode transient, fixed IREF).
  Cause: each pair's offset moves its cell's standing current to first order, and at this hold the standing
  current is about five times the part that grows with the amplitude. Over the same samples the hold falls
  about 0.6 mV for each mV of LP's DC offset, which the detector should not see; that part is not explained.
  Fix: the 16/8 and 4/8 cells; the spread stays on the pending list.
- The oscillation died after power-up with TE high. Symptom: settle_te at fast read 21.9 us against the own
  row's 20 us (CI at commit abd0f43): BP swung 0.7 V as the circuit powered up, the oscillation decayed to
  nothing by 6 us and grew again from noise after 15 us. Cause: the loop was enabled by TE alone, so the
  power-up swing read as a huge amplitude and wound the integrator to its ceiling. Fix: the loop waits for
  bpref's start delay (RDY, 1.8-2.7 us after PD falls) with VAGC on VBN; settle_te 6.5, 6.0 and 9.5 us at
  typical, slow and fast (signoff sim at commit 45c6f93).
- Dies that lose the oscillation. Symptom: 6 of 60 samples at typical made no count (make mismatch at commit
  61397c0): BP rose to 20-40 mV after TE and then decayed to nothing or held near 20 mV. Cause: in those
  samples the detector, at the hold's small reference (about 19 mV), reads its reference at zero or small
  amplitude, so the integrator holds the damping up; the fast path is not the cause, since raising its
  threshold from 1.1 to 1.3 times the reference left sample 29 dead (test-mode transient, 30 samples).
  Fix: none kept; it is the same spread as the hold's (signoff/pending, amplitude_mismatch).
- What spreads the hold. Symptom: the detector alone, driven open with BP and LP in quadrature and VG held
  (agc_det, here at a fixed 11 uA and VG 0.948 V), holds 15.5-64.5 mV over 24 samples at typical (sigma 10.7 mV,
  one sample never changing sign), with its net current at zero amplitude at -39.6 nA (sigma 17.8 nA) against a
  slope of about 1.5 nA a mV at the hold. Cause: found by cutting one group's mismatch by four at a time with
  the kit's mult parameter, which scales only the mismatch term, in copies of the cell kept outside the project:
  the three weak-inversion mirrors (ys to VG, yr to yrn, yrn to VG) carry about 16 of the 17.8 nA, since a
  mirror near weak inversion matches its current only to about 2.7% (sigma 17.8 to 8.4 nA, hold 5.3 mV); the
  pairs at four times the area, the tails and the tap's sinks moved nothing. Tried (recorded attempt five): a
  width ratio of 16 in the cells (16/8 and 2/16, which lowers the standing current to 0.12 of a tail against
  0.40 and raises the part that grows with the amplitude from 0.17 to 0.33 of it) with the mirrors in strong
  inversion at 1/20, about 1% a pair: sigma 6.3 mV over the same 24 samples, no sample without a sign change;
  but the mirrors' pole fell to about 0.5 MHz by estimate (about 1.3 uS into 0.4 pF of long gates), the loop's
  phase margin to 32-49 deg over the span's ends (agc_step, own row 45 deg) and the envelope over the count at
  slow, 2.5 MHz reached 58.3 mV (osc_held_max_span, 55 mV). Twice the copy into VG for the gain that the ratio
  took gave 21 deg at typical, 1.5 MHz, and with the weak-inversion mirrors the ratio of 16 with twice the copy
  gave 24-36 deg and sigma 9.6 mV over 10 samples. Fix: none kept. The mirrors must carry the standing current
  both to a fraction of a percent and with a pole well over the loop's crossover, which no size does at 0.2-0.6
  uA. A gain of about two ahead of the cells (AC-coupled, so that each cell's own mean removes its offset)
  would, by the square law, cut every standing-current error's effect on the hold by about four; it is not
  built.

## CISQUAD4, the fourth-order cascade

Two sections of the shared subcircuit `section` in cascade, A at 2.391 MHz and B at 1.673 MHz with Q 2.87,
one IREF and one bias; C1, C2, R1, R2 and each section's gmQ copy into BP sit in the product's top, outside
the drawn core and the mirror leaf; leaf `testsel` latches SEL and ORs the slicers. The runs below are
`signoff sim` of the benches named, at typical unless a corner is named.

- The stagger came out low. Symptom: with the first sizes (C1 = C2 56.5 and 69.2 um, always-on gmQ copies
  0.55:1 and 0.48:1) the sections' own centres stood at 2.377 and 1.691 MHz (ratio 1.406 against 1.429) with
  Q 2.817 and 2.826. Cause: LP carries 0.45-0.54 pF beyond C2, not the 0.2 pF of C-5, BP_A 1.74 pF with B's
  input, and part of the load is not a capacitance: with the measured node totals in the ratio 1.449 the
  centres stand at 1.429. Fix: C1, C2 and the copies re-solved from each node's measured resonance shift
  (c4_terms): 56.21 and 69.53 um, copies 0.52:1 and 0.455:1; centres 2.383 and 1.668 MHz, Q 2.870 and 2.873
  (c4_ac).
- The node-total deck lost its reference. Symptom: later sweeps of c4_terms had no base frequency to compare
  with. Cause: each AC sweep makes a new plot, and vectors made in one are not seen from the next. Fix: the
  base values kept in control variables. A string test in an `if` also read the node names as vectors; a
  numeric index replaced it.
- Moving gmQ's BP copy out of the mirror leaf moved the mismatch draws. Symptom: CISQUAD's nominal figures
  were identical before and after the split (tune, q, selftest, model; netgen matched the flattened netlists
  uniquely), but loop_gain's 10 fixed-seed samples all moved (excess 0.151-0.354 before, 0.222-0.348 after).
  Cause: the kit's mismatch draws follow instance order. Fix: none needed; records made before the split are
  named by their commit and do not repeat sample by sample after it.
- The SEL latch's bench printed nothing. Symptom: ngspice "&pd_ok: no such variable" and stray files named
  `lo` and `hi`. Cause: `<` and `>` in a control `let` are redirections. Fix: `lt`, `gt` and `and`.
- The SLICE OR2 loaded the slicers more than needed. Symptom: about 6 fF on each slicer output with the first
  sizes, for 0.82 ns at slow against the 5 ns that the counter allows. Fix: the NOR's series pfets 1.26 and the
  inverter's 0.84: about 4 fF, 0.83 ns, rise and fall within 0.16 ns (benches/testsel.sp).
- The cascade's self-test benches read no response. Symptom: c4_selftest and c4_selswap stopped with "x_hi
  found nothing". Cause: PD started high in the deck's source, so the trim's AC was taken powered down. Fix:
  PD high only for the transient, as in CISQUAD's benches.
- Section B's count fails on some dies. Symptom: in 3 of 10 fixed-seed samples at typical section B counted
  nothing or 237-241 against about 153 (count_b_mismatch, signoff run at commit 459c39e), while section A
  read within 1.2% in all ten. Cause: each section's amplitude loop holds its amplitude with CISQUAD's spread
  (amplitude_mismatch), and those dies hold B's oscillation under the slicer's reach. Fix: none here; it is
  the detector's (signoff/pending).
- The planted transparent SEL latch went uncaught. Symptom: with the fault sel_latch_transparent applied,
  sel_held still read 1 (signoff run of signoff/cisquad4.toml at commit 459c39e: "no item of spec:sel_held
  went from pass to fail"). Cause: the first c4_selswap moved SEL after DONE, and the counter holds COUNT,
  PASS and DONE until TE falls whatever the sections do, so the row could not see which section TE reached.
  Fix: SEL moves mid-count (12 us, TE at 6 us), and the result is compared with a run in which SEL stays
  low; a SEL that reaches the sections stops A and starts B inside one count.
