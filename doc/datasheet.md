# CISQUAD datasheet

CISQUAD is a second-order gm-C band-pass filter centred at 2.0 MHz with a Q of 2, for the low-IF path of a
duty-cycled SKY130 receiver. It also gives low-pass and high-pass outputs. In test mode the same
transconductors and capacitors form a quadrature oscillator at the filter's centre frequency, and an on-chip
counter reports that frequency as a number, so that production test needs no sweep.

## Operation

We set the centre frequency with the reference current: the transconductors' gm follows IREF, and
f0 = sqrt(gmA gmB / (C1 C2)) / 2 pi. The Q follows from the damping at BP, Q = w0 C1 / (1/R1 + gmQ + gmX'),
in which gmQ's copy into BP (1:1, about 0.47 gmA) and gmX's always-on copy into BP (1.6:4) are counted in
the same units as gmA, so nine tenths of the damping is a gm ratio and Q holds over the kit's R and C corners
and over the tuning range; R1 (195 kohm) carries the last tenth.

The filter's transfer functions, with D(s) = s^2 + s (1/R1 + gmQ)/C1 + gmA gmB/(C1 C2):

| output | transfer from IN |
|---|---|
| BP | (gmA/C1) s / D(s) |
| LP | gmA gmB / (C1 C2) / D(s) |
| HP | -gmA R2 (1 - LP/IN) = -gmA R2 s (s + w0/Q) / D(s) |

The HP output has the numerator s (s + w0/Q), not the s^2 of the reference paper's eq. 6 (section 3), because
it is taken as the current of gmA's second output into R2.

IN is driven from a source of up to 1 kohm with its DC level at the mid-rail reference, 0.52 VDDA. Each output drives a gate load (an
nfet_01v8 of W = 5 um, L = 0.5 um in the benches); none is buffered.

![BP, LP and HP responses](response.png)

## Test mode

With TE high the input gate opens, P is tied to W, and the filter becomes the quadrature oscillator of the
reference paper's section 4 at w0 = sqrt(gmA gmB / (C1 C2)), the filter's own centre frequency. R1 is opened
and a further gmX copy damps BP in its place. An amplitude loop then holds the oscillation linear. Square-law
cells on BP and LP, each against its own mean, are compared with cells on a reference tap; the difference
sets the current in gmX's tails through a PI integrator, and a one-sided fast path takes back the start's
overshoot. The excess gain beta - (gmQ + gmX)/gmA starts near +0.28 and is held at zero, so BP carries only
the core's own distortion (H2 and H3 of BP under -44 dBc) and the count no harmonic pull. The loop holds BP
near 43 mV peak at typical (25-60 mV is the pass window). The slicer turns BP into SLICE with trip points
12-16 mV either side of BP's mean, and the counter times 16 of its periods against CLK after ignoring the
first 8. The loop's reference and the slicer's trip points come from a reference current I_K = VDDA/(2 R_K)
through res_high_po of R_K's width; the loop's tap also carries a quarter of a bias unit, which keeps the
hold flat over the corners. In filter mode and power-down gmX's tails are returned to the bias, so Q after a
test-mode cycle is Q before it.

![Test-mode waveform with SLICE](testmode.png)

COUNT is 256 MHz / f_osc: 128 at 2.0 MHz, and one count is 0.8% there. At typical the oscillation runs
+0.82% over the AC centre at the 1.5 MHz trim, +0.19% at 2.0 MHz and -0.39% at the 2.5 MHz trim, and over the
corners +0.11 to +1.15% and -0.39 to -0.98% at the span's ends (selftest, CI at e573f08), which is open
(signoff/pending, osc_err_span). The waveform above and the COUNT curve below were drawn at commit 8806423,
with the dead-zone clamp, and have not been drawn again with the amplitude loop.

![COUNT against the centre frequency](count.png)

The curves are made by `make curves` (tools/datasheet_plots.py, simulations in plots/), last on the circuit
of commit 836a0bd (the same as 0ad2ebc's): each whole-circuit run on the extracted core.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSS | supply | 1.62-1.98 V |
| IN | input | IF input, DC at 0.52 VDDA |
| IREF | input | reference current sunk into the pin; span 3.2-32 uA |
| PD | input | power-down, active high, VDDA logic |
| TE | input | test enable, active high, VDDA logic |
| LP, BP, HP | output | filter outputs |
| SLICE | output | oscillator, sliced, rail to rail; 0 unless TE is high and PD low |
| CLK | input (counter) | 16 MHz reference |
| WIN_LO[9:0], WIN_HI[9:0] | input (counter) | pass window, in counts |
| COUNT[9:0], PASS, DONE | output (counter) | reference cycles in 16 oscillator periods; COUNT in the window; done |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, and the counter's supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| IREF | 3.2 | 10.65 (2.0 MHz) | 32 | uA |
| IN source resistance | | | 1 | kohm |
| IN amplitude at the centre, for -34 dBc THD | | 50 | | mV peak |
| CLK | | 16 | | MHz |
| load on each output | | one gate, W = 5 um, L = 0.5 um | | |

The largest input for -34 dBc THD is not given. The thd bench runs 50 mV peak at slow only (-46.1 dBc, CI
at commit e573f08), no larger input has been run on the transistors, and on the model 100 mV in is worse
than -34 dBc at every corner ("Model records").

At the ends of the tuning range (IREF trimmed by AC for a 1.5 or a 2.5 MHz centre; `.ci/run` at commit
836a0bd over the three corners at -20 and 85 C, and `make crossings` at commit 0ad2ebc over seven crossings):

| at the end of the tuning range | 1.5 MHz trim | 2.5 MHz trim | unit | from |
|---|---|---|---|---|
| IREF needed | 6.4-9.5 | 12.4-18.8 | uA | selftest's AC trim at the three corners (CI at e573f08) |
| BP Q | 1.80-2.01 | 2.04-2.19 | | q_span_low, q_span_high, -20 and 85 C |
| least VDS - VDSAT in the core and the mirror leaf | | 45.5 (ss, 1.62 V, 85 C) | mV | make headroom (schematic), test mode over the amplitude loop's largest hold current |
| least VDS - VDSAT in the mirror leaf, extracted core | | 60.3 (slow, -20 C) | mV | headroom_mirror_top |
| BP THD, 50 mV in, slow | | -40.8 (-20 C), -43.7 (85 C) | dBc | thd_top |
| held BP amplitude in test mode | 36.5-44.7 | 41.1-52.6 | mV peak | osc_held span rows (CI at e573f08); up to 57.4 mV at the crossings (make crossings at 2cdb7ea) |
| self-test | passes | passes | | main_span, every corner |

The least VDS - VDSAT at the 2.0 MHz trim is 51.6 mV at slow (make headroom) and 48.0 mV at the crossing ss,
1.62 V, -20 C with R and C low (make crossings).

## Electrical characteristics

Every figure comes from `.ci/run` on a clean clone of commit e573f08, unless a record or another run is named.
The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, R and C high) and fast (ff, 1.98 V, 85 C,
R and C low); min and max are over those three, and over the mismatch samples where the column says so. The
whole circuit runs on the extracted vdga_core (the drawn units and gates) with every other block on its
schematic with estimated wire loads; signoff labels these figures "on the schematic" (signoff/pending,
label_extracted). IREF is trimmed for a 2.0 MHz centre at each corner unless the condition gives it.

| parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| centre frequency at IREF 3.2 uA | -20 and 85 C | 0.55 | 0.69-0.79 | 1.01 | MHz | extracted core, tune |
| centre frequency at IREF 32 uA | -20 and 85 C | 3.28 | 4.03-4.69 | 5.88 | MHz | extracted core, tune |
| IREF for 2.0 MHz | | 9.26 (fast) | 11.16 | 13.84 (slow) | uA | extracted core, selftest's AC trim |
| BP Q at 2.0 MHz | | 1.99 (fast) | 2.05 | 2.08 (slow) | | extracted core, q |
| BP Q, 30 mismatch samples | fast; ss, 1.62 V, -20 C, R and C low | 1.87; 1.79 | 2.02; 1.99 | 2.17; 2.15 | | extracted core, records at 0ad2ebc |
| BP gain within 1 dB after PD falls | tone at the centre | 1.50 | 2.00 | 2.00 | us | extracted core, settle |
| BP THD | 50 mV in, slow, 1.62 V, -20 C | | -46.1 | | dBc | extracted core, thd |
| supply power | typical, 2.0 MHz | | 0.57 | | mW | extracted core, power |
| power-down supply current | fast, 1.98 V, 85 C | | 0.032 | | uA | extracted core and the counter's cells, pd |
| counted frequency against BP centre | | -0.56 (fast) | +0.38 | +0.38 | % | extracted core, selftest |
| the same, 10 mismatch samples at typical | | -1.33 | | +0.49 | % | extracted core, selftest |
| the same, 60 mismatch samples at typical, every sample that counts | | -1.39 | +0.02 | +1.40 | % | extracted core, record at 315b5dd |
| test-mode frequency against the AC centre | | -0.30 (fast) | +0.19 | +0.13 (slow) | % | extracted core, selftest |
| held BP amplitude in test mode | | 40.7 (slow) | 44.6 | 46.9 (fast) | mV peak | extracted core, selftest |
| the same, 60 mismatch samples at typical, every sample that holds one | | 19.3 | 44.8 | 68.0 | mV peak | extracted core, record at 315b5dd |
| slicer trip points, either side of BP's mean | IREF 6 and 22 uA | 11.8 (slow) | 14.0-14.4 | 16.0 (fast) | mV | slicer_trip |
| H2, H3 of BP in test mode | | | -51.9, -82.3 | -47.4 (slow), -58.7 (fast) | dBc | extracted core, selftest |
| oscillation steady after TE rises | | 4.99 (fast) | 5.96 | 5.96 (typical) | us | extracted core, selftest |
| the same, TE already high at PD release | | 5.96 (slow) | 6.45 | 9.47 (fast) | us | extracted core, settle_te |
| test-mode excess gain at the amplitude loop's start, 10 samples at typical | | 0.222 | 0.28 | 0.348 | | vdga leaf with damping, loop_gain |
| amplitude loop's phase margin from the envelope's step | 1.5 and 2.5 MHz trims | 45.9 (typical, 2.5 MHz) | 45.9-49.4 | 50.9 (fast, 2.5 MHz) | deg | extracted core, agc_step |
| BP Q after a test-mode cycle | | 1.99 (fast) | 2.05 | 2.09 (slow) | | extracted core, q_te (-0.18 to -0.23% from Q before it) |
| test-mode reference loop phase margin | IREF 5 and 22 uA | 60.3 (fast, 22 uA) | | 81.2 | deg | kref_loop |
| BP ringing after an input step (late over early window) | | | 0.0026 | 0.0029 (slow) | | extracted core, stable |
| vcm buffer phase margin | | 66.9 | 66.9 | 68.6 | deg | vcm_loop |
| vcm buffer output impedance at 2 MHz | typical | | 85 | | ohm | vcm_loop |
| model's f0 against the transistors' | | +0.57 | | +0.78 | % | model bench |
| BP noise, 1-3 MHz | | 191 (slow) | 208 | 226 (fast) | uV rms | .noise, model bench |
| dynamic range, an estimate | | 52.8 (fast) | 54.3 | 55.0 (slow) | dB | model bench |

The dynamic range is the largest BP swing at which the model's THD reaches -34 dBc (139-152 mV peak over the
corners), over the BP noise from .noise integrated from 1 to 3 MHz. It is an estimate: ngspice's devices make
no noise in a transient, so noise and distortion come from separate analyses.

The mismatch records are in "Mismatch records" (commit 315b5dd). Every sample that counts reads within 2.2%
of its centre, and the oscillation itself within 1.9% of the AC centre, where the dead-zone clamp had pulled
single samples by 4-6%. But the held amplitude spreads with a sigma of 11-13 mV, so the self-test fails on 18
of 60 samples at typical, 24 of 60 at ss, 1.62 V, -20 C with R and C low, 8 of 30 at slow and 9 of 30 at fast
(6, 13, 2 and 2 of them with no count), against 1, 4, 3 and 0 of 30 with the dead-zone clamp: a die that
fails its self-test may be a good filter (signoff/pending, amplitude_mismatch). The crossings of the supply,
temperature and R and C ranges are in "Corner crossings" (make crossings at commit 2cdb7ea): the self-test
passes at all seven, but at the three cold ones the oscillation reads +0.55 to +1.10% against the AC centre
and at three the held amplitude reaches 55.3-57.4 mV at the 2.5 MHz trim (signoff/pending).

![Centre frequency against IREF](tuning.png)

## Tester procedure

1. Power up with PD high, which also clears the counter (its registers start at random), then set IREF for the
   filter's intended centre frequency and take PD low.
2. Hold IN at its DC level for at least 5 us, so that no signal remains in the filter.
3. Set WIN_LO and WIN_HI from the centre frequency f0 and its tolerance t: COUNT = 256 MHz / f_osc, so
   WIN_LO = ceil(256 MHz / (f0 (1 + t))) and WIN_HI = floor(256 MHz / (f0 (1 - t))). For 2.0 MHz +-5%, use
   122 to 134; the benches use 122 to 135, which also takes in the count's one-count step at the upper edge.
4. Raise TE. The counter ignores the first 8 rising SLICE edges while the oscillation settles (its amplitude
   loop holds BP near 45 mV peak within 6 us, 10 us if TE was already high at PD release; SLICE trips 12-16 mV
   either side of BP's mean), then counts CLK cycles over the next 16 periods.
5. Wait for DONE: 24 periods after SLICE starts, about 14 us after TE rises at 2.0 MHz, and
   at most 4096 CLK cycles (256 us). Read COUNT and PASS while TE is high.
6. Take TE low. TE low or PD high clears the counter, so each TE rise starts a fresh measurement.

To trim IREF, read COUNT and move IREF by the ratio of the counts: f0 goes about as IREF^0.8 over the span (k 0.78-0.82 in core_gm at the crossings)
(the curve above), so a count 2% over its target, an f0 2% low, asks for about 2.5% more IREF. One count is 0.8% of f0 at 2.0 MHz, and the count
itself reads within 0.6% of the filter's centre over the corners (1.4% over 60 mismatch samples at typical,
on the dies that count; 6 of 60 made no count; record at 315b5dd), so a trim converges within two counts.

A timeout ends with DONE = 1, PASS = 0 and COUNT = 1023: the filter did not oscillate, or SLICE made no edges
(a die that fails its test mode, not a filter out of its window). COUNT also saturates at 1023 for an
oscillation below 250 kHz, which is far below the span. A count of 1023 must therefore never be read as a
frequency.

## Power-down

With PD high the reference path opens and the IREF pin is pulled to VDDA, all bias lines go to their off
rail, BP, LP, HP and the mid-rail reference are clamped to VSS, SLICE is held at 0 and the counter's clock is
gated at its first cell.

The reference clock may keep running in power-down. Its first cell is an and2b_1 with CLK on the input that
has no inverter of its own, and PD holds that cell's output low, so only the pin itself switches. The kit's
clock-gating cell behind it opens only with TE high and PD low.

| part, pd bench at fast (ff, 1.98 V, 85 C) | current | from |
|---|---|---|
| analog blocks, with the IREF mirror | 0.0052 uA | transistors, extracted core |
| counter, its clock running | 0.0198 uA | transistors: the synthesised counter's kit cells |
| total, judged by pd_current | 0.025 uA | |
| counter leakage, Liberty | 1.001 uA | estimate: 179 cells of a quick synthesis, sky130_fd_sc_hd__ff_100C_1v95 |
| counter clock pin at 16 MHz, Liberty | 0.055 uA | estimate: the same file, 0.9 ns edges |

The specification takes this current on transistors, so the pd figure holds the counter simulated as the kit's
cell transistors (whose SPICE carries no junction areas). The kit's Liberty is printed beside it as an
estimate: its ff file nearest 85 C and 1.98 V is at 100 C, and it leaks 27 to 430 times what the cells'
transistor models give (the design notes name the cells). On that estimate alone the total would be 1.06 uA.

## Behavioural model

The model (cisquad.model) solves the filter's nodal equations at BP, LP, HP and VCM with every block
parameter taken at the corner by the model bench's own block decks, at the IREF that its whole-filter AC run
trims to 2.0 MHz. It carries the reference paper's non-ideal terms (section 5): each transconductance with its
transfer error as a delay, the conductance and capacitance at each output, the kit's C1, C2, R1 and R2 at the
design's sizes, and the vcm buffer's impedance. In test mode R1 is left out, as the circuit opens it. BP
distortion comes from polynomial fits of the measured large-signal currents by harmonic balance, and BP
noise from ngspice .noise of the whole filter.

| figure (model bench, CI at 836a0bd) | typical | slow | fast |
|---|---|---|---|
| IREF for 2.0 MHz (uA) | 10.65 | 13.25 | 8.82 |
| f0, transistors (MHz) | 2.0048 | 2.0054 | 2.0077 |
| f0, model (MHz) | 2.0195 | 2.0234 | 2.0210 |
| f0 error of the model (%) | +0.74 | +0.90 | +0.66 |
| Q, transistors / model | 2.052 / 2.050 | 2.087 / 2.072 | 2.009 / 2.018 |
| test-mode frequency against f0, model (%) | +0.49 | +0.52 | +0.17 |
| BP THD with 50 mV in, model (dBc) | -47.1 | -53.1 | -44.0 |
| BP at -34 dBc THD (mV peak) | 152 | 152 | 139 |
| BP noise, 1-3 MHz (uV rms) | 208 | 191 | 226 |
| dynamic range, estimate (dB) | 54.3 | 55.0 | 52.8 |

The model's test-mode frequency is that of the linear loop at small amplitude; the units' gm at the held
amplitude (core_df: 0.15% over to 0.9% under the small-signal gm at 60 mV over the corners) is not in it. The long records on the model (f0, Q and COUNT against IREF, THD against input
level) are in "Model records".

## Counter implementation

The counter goes through the kit's stock OpenROAD flow for sky130hd (`make flow`), timed at the flow's slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% early and late derate at 16 MHz.
SLICE, TE and PD are bounded to 5 ns and WIN_LO, WIN_HI to one clock period, with no hold check, because
they are asynchronous or held through the measurement.

| figure (logic_flow: slacks from CI at 836a0bd; cells and area from CI at 39a388a, the same RTL) | value |
|---|---|
| route violations | 0 |
| worst setup slack | 4.04 ns (slow, PD into the clock-gating cell) |
| worst hold slack | 0.159 ns (fast) |
| cells | 281: 34 flip-flops, one clock-gating cell |
| core area | 5540 um2 |

The counter's randomised bench against its reference model (logic_bench, 376 checks) and its reset test in
Icarus (logic_reset) pass with 0 failures and 0 unknown outputs.

## Layout

The VDGA core (the 20 transconductor units and both transmission gates) is drawn by layout/vdga_core.py in
four point-symmetric rows with dummies at each end, 215.9 x 74.4 um, DRC-clean in the kit's KLayout deck and
in Magic and LVS-matched (signoff/vdga_core.toml, SIGNOFF PASS). Psdm and nsdm reach at least 0.125 um past
every diffusion and tap (psd.5a), which neither deck checks: layout/implants.py in `make test`, 0 markers (CI at commit 6012923).

![vdga_core layout](vdga_core_layout.png)

## CISQUAD4, the fourth-order cascade

CISQUAD4 is a fourth-order Butterworth band-pass centred at 2.0 MHz with CISQUAD's 1.0 MHz bandwidth and twice
its skirt: two CISQUAD sections in cascade, stagger-tuned, A at 2.391 MHz and B at 1.673 MHz with Q 2.87
each. Both share one IREF and one bias, so their gm is the same and the stagger is a capacitor ratio that
holds over IREF, corners and temperature; each section has its own vcm buffer, amplitude loop, slicer and
kref (the shared subcircuit `section`), and differs from the other only in C1 = C2, R1 and its gmQ copy into
BP, which sit in the product's top. SEL picks the section that TE puts into its test mode; the other stays a
filter, and one counter reads the selected section.

```
 IN --> section A (2.391 MHz, Q 2.87) --BP_A--> section B (1.673 MHz, Q 2.87) --> BP (out), LP, HP of B
          TE_A = TE & !SEL (latched)              TE_B = TE & SEL (latched)
          SLICE_A ----------------+                SLICE_B ---------------+
                                  +------ testsel: OR2 -------------------+--> SLICE --> counter (unchanged)
 IREF --> bias (shared) ; a vcm divider and buffer in each section ; SEL latched while TE is low or PD high
```

![CISQUAD4 response](response4.png)

### Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSS, IN, IREF, PD, TE | as CISQUAD | |
| SEL | input | VDDA logic: the section that TE puts into test mode, 0 = A, 1 = B; latched while TE is high |
| LP, BP, HP | output | section B's outputs; BP is the channel output |
| BP_A | output (probe) | section A's band-pass, loaded by section B's input |
| SLICE | output | the selected section's slicer; the other slicer is off and holds 0 |
| counter pins | as CISQUAD | one counter; the tester sets the window for the selected section |

### Tester procedure for two sections

1. Power up with PD high, set IREF for the cascade's centre (the IREF trim below) and take PD low. Hold IN at
   its DC level for at least 2 us after any signal.
2. Section A: SEL low, then set A's window and raise TE. A's oscillation is counted as CISQUAD's is (8 edges
   ignored, 16 periods counted) and COUNT is about 107 at 2.391 MHz. For A's centre +-5%, WIN_LO =
   ceil(256 MHz / (2.391 MHz x 1.05)) = 102 and WIN_HI = floor(256 MHz / (2.391 MHz x 0.95)) = 112; the
   benches use 102 to 112. Wait for DONE, about 14 us after TE at typical; read COUNT and PASS.
3. Take TE low: the counter clears and SEL's latch opens. SEL moves only while TE is low or PD is high; a SEL
   change with TE high changes nothing (row sel_held).
4. Section B: SEL high, set B's window (146 to 161 for 1.673 MHz +-5%; the benches use 145 to 161) and raise
   TE. COUNT is about 153; wait for DONE, about 18 us after TE, and read COUNT and PASS. Take TE low.
5. Each section's centre is 256 MHz / COUNT, one count being 0.93% of A's and 0.65% of B's. Since both
   sections share IREF, the cascade's centre moves with both: f0 goes about as IREF^0.8, and the cascade's
   centre is near the geometric mean of the sections' (2.0 MHz when A counts 107 and B 153).

### Electrical characteristics

From `.ci/run` on a clean clone of commit e573f08 (signoff/cisquad4.toml), the drawn core extracted in both
sections and the other blocks on their schematics with estimated wire loads, IREF trimmed so that the
cascade's centre (the geometric mean of its -3 dB edges) is 2.0 MHz.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| IREF for the 2.0 MHz centre | | 9.15 (fast) | 11.05 | 13.70 (slow) | uA | c4_ac's trim |
| cascade centre | | 1.9987 | 1.9995 | 2.0005 | MHz | c4_ac |
| -3 dB bandwidth | | 0.978 (fast) | 0.989 | 0.996 (slow) | MHz | c4_ac |
| gain at 2.0 MHz | | 10.63 (fast) | 10.85 | 10.98 (slow) | dB | c4_ac |
| gain at 2.0 MHz against the passband's maximum | | -0.010 | -0.004 | | dB | c4_ac |
| attenuation at 1.0 MHz / 4.0 MHz | | 19.1 / 19.0 (fast) | 19.3 / 19.1 | 19.4 / 19.2 (slow) | dB | c4_ac |
| section A centre and Q, IN to BP_A | | 2.377, 2.81 (fast) | 2.383, 2.87 | 2.387, 2.93 (slow) | MHz, - | c4_ac |
| section B centre and Q, BP_A to BP | | 1.668, 2.76 (fast) | 1.668, 2.87 | 1.668, 2.97 (slow) | MHz, - | c4_ac |
| BP THD, 25 mV peak in | slow, 1.62 V, -20 C | | -43.5 | | dBc | c4_thd |
| supply power | typical | | 1.09 | | mW | c4_power |
| power-down current, both sections and the counter | fast, 1.98 V, 85 C | | 0.040 | | uA | c4_pd |
| BP gain within 1 dB after PD falls | 25 mV tone at 2.0 MHz | 2.5 | | 3.0 (fast) | us | c4_settle |
| COUNT, section A / section B | | 107 / 153 (slow) | 108 / 154 | 108 / 154 | counts | c4_selftest |
| counted frequency against the section's own AC centre, A / B | | -0.34 / -0.08 | | +0.46 / +0.60 (slow) | % | c4_selftest |
| the same, 10 mismatch samples at typical, A / B | | -1.16 / -100 | | +0.79 / +0.87 | % | c4_selftest; B fails in 3 of 10 |
| vcm buffers' phase margin at their own loads | | 63.8 | | 65.1 | deg | c4_vcm_loop |
| model's section centres against the transistors', A / B | | +0.77 / +0.13 | | +0.89 / +0.32 | % | model4 |

Section B's self-test fails in 3 of the 10 fixed-seed samples (no count, or 237 and 241 counts) because its
amplitude loop holds the oscillation under the slicer's reach on those dies, as CISQUAD's does on about a
third of its dies (signoff/pending, amplitude_mismatch and count_b_mismatch). The crossings, the tuning
range's ends and longer mismatch records have not been run for the cascade.
