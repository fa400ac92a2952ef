# CISQUAD

CISQUAD is a 2.0 MHz, Q = 2 gm-C band-pass channel filter for the low-IF path of a SKY130 receiver. It is the
single-VDGA biquad of "Single VDGA-Based Dual-Mode Multifunction Biquadratic Filter and Quadrature Sinusoidal
Oscillator" (sections 3 and 4), with two resistors and two grounded capacitors. A test-enable pin turns the
same gmA, gmB, C1 and C2 into the quadrature oscillator that the filter implies, and an on-chip counter times
16 of its periods against a 16 MHz reference, so that a tester reads the centre frequency as a number.

CISQUAD4, a second product beside it, is the fourth-order Butterworth band-pass made of two CISQUAD sections in
cascade, stagger-tuned (2.391 and 1.673 MHz, Q 2.87) about 2.0 MHz with the same 1.0 MHz bandwidth and twice
the skirt; SEL picks the section that TE puts into its test mode, and the same counter reads it.

```
 IN --1k--[TGin]--+-- P   +------------ vdga_core ------------+
                  |       | gmA: P - LP  -> +BP, -HP (4 units) |
 W ---[TGw]-------+       | gmB: BP - VCM -> +LP, +W (4 units) |
      (TE)                | gmQ: BP - VCM -> -BP (1 unit)      |
                          | gmX: BP - VCM -> -BP (2 units)     |
                          | gmC: W - VCM  -> -W  (5 units)     |
                          +---BP---------LP---------HP----W----+
                              |          |          |
                        C1 || R1     C2 (LP)    R2 (HP)        damping (TE): R1 open, gmX's test copy on
                              +-- REF (BP's mean) --+-- slicer --> SLICE --> counter (CLK) --> COUNT, PASS, DONE
                              |                          ^ hysteresis
                              +-- agc: BP, LP against a reference --> VAGC (gmX's tails, test mode)
 IREF --> bias (VBN, VBNC)     kref: I_K = VDDA/(2 R_K) on VBK     vcm buffer (0.52 VDDA)
 PD: everything off, outputs clamped
```

CISQUAD's filter path, vcm buffer, kref, amplitude loop, slicer, bpref and damping are one subcircuit,
`section` (cells/section.spice), that both products use; each product's top holds its bias, its sections'
C1, C2, R1, R2 and gmQ copies into BP:

```
 IN --> section A (2.391 MHz, Q 2.87) --BP_A--> section B (1.673 MHz, Q 2.87) --> BP (out), LP, HP of B
          TE_A = TE & !SEL (latched)              TE_B = TE & SEL (latched)
          SLICE_A ----------------+                SLICE_B ---------------+
                                  +------ testsel: OR2 -------------------+--> SLICE --> counter (unchanged)
 IREF --> bias (shared) ; a vcm divider and buffer in each section ; SEL latched while TE is low or PD high
```

Every transconductor is counted in identical composite series-pair units: two NMOS lvt differential pairs
of unequal halves with crossed inputs, whose gm is the sum of two series conductances (the paper's section 2,
eqs. 2 and 3) and grows with the reference current. gmQ's and gmX's copies into BP carry nine tenths of BP's
damping as a gm ratio, so Q holds over the R and C corners and the tuning range. In test mode R1 is opened
and a further copy of gmX takes its place. An amplitude loop (`agc`) then holds the oscillation linear: square-law
cells on BP and LP are compared with cells on a reference tap, and a PI integrator with a one-sided fast path sets
the current in gmX's tails, so the excess gain beta - (gmQ + gmX)/gmA starts near +0.28 and is held at zero.
Nothing conducts only on a peak, so BP carries only the core's own distortion and the count no harmonic pull.
The loop's reference and the slicer's hysteresis come from one reference current, I_K = VDDA/(2 R_K), through
res_high_po of one width.

## Results

The figures come from `.ci/run` on a clean clone of commit e573f08 with an empty HOME (CI's wall and CPU
minutes are given below the tables). The whole circuit runs on the extracted vdga_core (the
drawn units and gates, capacitance extracted by Magic) with every other block on its schematic with
estimated wire loads; signoff labels these figures "on the schematic" because blocks other than the core are
not drawn (signoff/pending). Each figure is the worst over the three locked corners (typical: tt, 1.8 V,
27 C; slow: ss, 1.62 V, -20 C, R and C high; fast: ff, 1.98 V, 85 C, R and C low) unless the row names
fewer. The datasheet (doc/datasheet.md) gives each figure's minimum, typical and maximum.

| row | limit | worst | where |
|---|---|---|---|
| main_typical, main: whole circuit passes its own self-test | pass = 1 | 1 | every corner |
| track: counted against BP centre frequency | +-5% | -0.56% | fast |
| track_mismatch: the same, 10 fixed seeds | +-5% | -1.33%; fails over the 60-sample records at commit 315b5dd (no count on 6 of 60 dies at typical; signoff/pending, amplitude_mismatch) | typical, sample 9 |
| tune_low: f0 at IREF 3.2 uA | <= 1.5 MHz | 0.969 MHz | fast, -20 C |
| tune_high: f0 at IREF 32 uA | >= 2.5 MHz | 3.18 MHz | slow, 85 C |
| q: BP Q at 2.0 MHz | 1.6-2.4 | 2.08 (1.99 to 2.08) | slow |
| settle: BP within 1 dB after PD falls | <= 5 us | 2.00 us | slow |
| thd: 50 mV peak in | <= -34 dBc | -46.1 dBc | slow |
| power at 2.0 MHz | <= 1.5 mW | 0.57 mW | typical |
| pd_current: analog blocks and the counter's kit cells as transistors | <= 1 uA | 0.032 uA | fast |
| model_f0: model's f0 against the transistors' (model bench) | +-5% | +0.78% | slow |
| dynamic_range (stretch): model THD at -34 dBc over BP noise, 1-3 MHz, an estimate | >= 50 dB | 53.1 dB | fast |
| filter_stable: ringing decay ratio | <= 0.1 | 0.0027 | slow |
| vcm_stable: phase margin | >= 45 deg | 66.9 deg | typical |
| osc_settle (stretch) | <= 20 us | 5.96 us | typical |
| logic_bench: counter against its reference model, 376 checks (seed 1729) | 0 failures | 0 | Icarus |
| logic_reset: outputs unknown after the clear and the first measurement | 0 | 0 | Icarus |
| logic_routed: violations after detailed routing | 0 | 0 | flow |
| logic_setup, logic_hold: worst slack, flow's slow and fast | >= 0 ns | 4.04 ns, 0.159 ns | flow |
| logic_derate: derate the flow applied | >= 5% | 5% | flow |
| q_span_low, q_span_high (own): Q at the 1.5 and 2.5 MHz trims, -20 and 85 C | 1.6-2.4 | 1.80, 2.19 | fast -20 C, slow 85 C |
| thd_top (own): 50 mV in at the 2.5 MHz trim, -20 and 85 C | <= -34 dBc | -40.8 dBc | slow, -20 C |
| headroom_mirror_top (own): mirror leaf at the 2.5 MHz trim, extracted core | >= 30 mV | 60.3 mV | slow, -20 C |
| headroom_cold, headroom_top (own): core and mirror at the 2.0 and 2.5 MHz trims, test mode over the largest hold current | >= 30 mV | 53.2 mV, 45.5 mV (`make headroom`, schematic) | slow; slow, 85 C |
| settle_te_high (own): TE high at PD release | <= 20 us | 9.47 us | fast |
| loop_excess, loop_ceiling (own): test-mode excess gain at the loop's start and ceiling currents, 10 fixed seeds | >= 0.045, <= 0 | 0.222, -0.150 | typical, samples 6 and 5 |
| agc_pm (own): amplitude loop's phase margin from the envelope's step, at the span's ends | >= 45 deg | 45.9 deg | typical, 2.5 MHz |
| q_after_te (own): Q from a ring-down after a TE cycle | 1.6-2.4 | 2.09 | slow |
| track_tight (own) | +-1.5% | -0.56% | fast |
| track_mismatch_tight (own) | +-3.5% | -1.33% | typical, sample 9 |
| osc_err (own): oscillation against AC centre | +-0.5% | -0.30% | fast |
| osc_h2, osc_h3 (own): BP in test mode | <= -40 dBc | -47.4, -58.7 dBc | slow, fast |
| osc_held_min, osc_held_max (own): held BP amplitude over the count | 30-55 mV | 39.2, 50.0 mV | slow, fast |
| main_span, osc_held_*_span (own): self-test and held amplitude at the 1.5 and 2.5 MHz trims | pass, 30-55 mV | 1; 36.5-52.6 mV | every corner |
| slicer_hyst (own): half the trip-point difference at IREF 6 and 22 uA | 10-18 mV | 11.8-16.0 mV | slow, fast |
| kref_pm, kref_start (own): reference loop at IREF 5 and 22 uA | >= 45 deg, <= 2.5 us | 60.3 deg, 1.87 us | fast, slow |
| tg_ron (vdga_core.toml, the drawn core alone) | <= 2 kohm | 1.28 kohm | slow |

`signoff run signoff/vdga_core.toml` ends `SIGNOFF PASS`: zero DRC errors in the kit's KLayout deck and in
Magic, an LVS match, and its row met at every corner. Neither deck checks how far psdm and nsdm reach past
diffusion and tap (psd.5a, 0.125 um); `make test` runs layout/implants.py on the drawn core for that, and it
finds 0 markers (CI at commit 6012923). `signoff run signoff/cisquad.toml` ends `SIGNOFF OPEN`:
the two rows that fail, headroom_cold and headroom_top, cannot probe the extracted core and stand in
signoff/pending with the figures that `make headroom` takes on the schematic in CI. The five planted faults
are caught: `beta_low` (gmC's copy into W 9/5 too wide, so the test-mode excess gain at the loop's start falls
to about -0.08 and the oscillation never starts) by `main_typical`; `agc_ref_doubled` (the amplitude loop's
reference resistor drawn at twice its length) by `osc_held_max`; `c2_short_side` (C2 drawn 63 x 45 um where
the design draws 63 x 63 um: the model's f0 then reads -14.4% against the transistors) by `model_f0`;
`win_lo_exclusive` (the window's lower bound made exclusive in rtl/selftest.sv) by `logic_bench`; and
`gmq_inputs_swapped` (gmQ's inputs crossed in the layout script) by LVS in signoff/vdga_core.toml.

The test mode is held by an amplitude loop: BP carries H2 and H3 under -47 dBc at every corner, and the
oscillation sits within 0.3% of the AC centre (osc_err), where the dead-zone clamp pulled it by up to 6%
over mismatch. Over mismatch, though, the loop fails more dies than the clamp did: the held amplitude spreads
with a sigma of 11-13 mV, and in the records at commit 315b5dd the self-test fails on 18 of 60 samples at
typical and 24 of 60 at ss, 1.62 V, -20 C with R and C low (8 and 9 of 30 at slow and fast), where the
clamp's design failed 1 and 4 of 30; every die that counts reads within 2.2% of its centre ("Mismatch
records"). The cause is the detector's weak-inversion mirrors (design notes); it stays open in
signoff/pending with the hold being under the planned 60-90 mV, the oscillation's error at the tuning
range's ends (up to +1.15% at the 1.5 MHz trim) and at three cold crossings (up to +1.10%; the held amplitude
reaches 57.4 mV there at the 2.5 MHz trim; "Corner crossings", commit 2cdb7ea), headroom_mirror_top's
-545.6 mV at one crossing (an operating point that converged only by the transient fallback, not yet looked
into), and the blocks still to be drawn.

### CISQUAD4

The same CI run: `signoff run signoff/cisquad4.toml` ends `SIGNOFF OPEN`, 18 of its 19 own rows met at the
three locked corners (none of them is in the CISQUAD specification; each carries its reason in the
configuration) and the planted fault `sel_latch_transparent` (the SEL latch's clocked inverters tied on and
off, so it is transparent while TE is high) caught by `sel_held`. The miss, count_b_mismatch, is on
signoff/pending: in 3 of the 10 fixed-seed samples section B's amplitude loop holds its oscillation under the
slicer's reach (amplitude_mismatch).

| row (CISQUAD4's own) | limit | worst | where |
|---|---|---|---|
| selftest_both: A, TE low, then B, each through the counter against its own window | pass = 1 | 1 | every corner |
| count_a, count_b: counted frequency against the section's own AC centre | +-5% | +0.46%, +0.60% | slow |
| count_a_mismatch, count_b_mismatch: the same, 10 fixed seeds | +-5% | -1.16%; -100% (3 of 10 outside, pending) | typical, samples 10 and 6 |
| sel_held: SEL moved mid-count with TE high, result as with SEL still | 1 | 1 | typical |
| vcm_stable_a, vcm_stable_b: each section's vcm buffer at its own load (C-1) | >= 45 deg | 63.8 deg | typical |
| centre: geometric mean of the -3 dB edges, IREF trimmed | 1.9-2.1 MHz | 1.9987 MHz | slow |
| bandwidth: -3 dB | 0.8-1.2 MHz | 0.978 MHz | fast |
| flat_centre: gain at 2.0 MHz against the passband's maximum | >= -1 dB | -0.010 dB | fast |
| skirt_low, skirt_high: attenuation at 1.0 and 4.0 MHz | >= 16 dB | 19.1, 19.0 dB | fast |
| thd: BP with 25 mV peak in | <= -34 dBc | -43.5 dBc | slow |
| power at the 2.0 MHz centre | <= 1.5 mW | 1.09 mW | typical |
| pd_current: both sections and the counter's kit cells as transistors | <= 1 uA | 0.040 uA | fast |
| settle: BP within 1 dB after PD falls | <= 5 us | 3.0 us | fast |
| model_f0_a, model_f0_b: the model's section centres against the transistors' | +-5% | +0.89%, +0.32% | slow |

CI took 40 min wall and 199 CPU min on 8 cores for all three configurations (22 min up to the end of CISQUAD's run), over the
30 minutes planned for the three: the cascade's self-test bench simulates both sections for 46 us in each
of its 13 runs.

![vdga_core layout](doc/vdga_core_layout.png)

## Use

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
its stock flow, Magic, netgen, KLayout with its Python module, Python 3 with numpy, scipy, pytest, matplotlib and
liberty-parser (requirements.txt, which make installs in build/venv; matplotlib draws the records' and the
datasheet's plots, liberty-parser reads the kit's Liberty), and `signoff`, the
project's sign-off. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make demo` | the main job: the whole circuit at typical, filter mode then test mode read by the counter |
| `make test` | the tests: pytest on the measurement code, the counter's Icarus benches and the drawn core's implant enclosure |
| `make logic` | the counter's directed cases, its randomised bench against the reference model, and its reset test |
| `make sim BENCH=tune CORNER=slow` | one bench at one corner |
| `make layout` | the drawn vdga_core, build/gds/vdga_core.gds, from layout/vdga_core.py |
| `make plot` | doc/vdga_core_layout.png from that GDS |
| `make headroom` | the core's headroom benches on the schematic (2.0 MHz trim at slow; 2.5 MHz trim at the three corners, -20 and 85 C), which CI cannot probe on the extracted core |
| `make flow` | the counter through the stock OpenROAD flow in build/flow, about 2 min (the logic_flow bench) |
| `make signoff` | the whole sign-off |
| `make crossings` | each block's shortest bench at the crossings outside the locked corners (not CI; record in doc/) |
| `make mismatch` | mismatch records of selftest (60 samples at typical and at ss, 1.62 V, -20 C with R and C low, 30 at slow and fast), of q (30 at fast and that crossing) and of the amplitude detector alone (agc_det, 60 at typical), each failing sample listed and the oscillation's error fitted against BP's harmonics (not CI; record in doc/) |
| `make model-records` | the model's f0, Q and COUNT against IREF and its THD against input level at each corner (not CI; record in doc/) |
| `make curves` | the datasheet's curves, doc/*.png, from plots/cisquad.plots.toml and plots/cisquad4.plots.toml (not CI, about 10 minutes) |
| `.ci/run` | CI: checks the tools, runs `make test`, `make demo` and `make headroom` (which install and build what they need), runs `signoff run` on each configuration, prints signoff/pending |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, vcm, vdga_core, vdga_mirror, kref, agc, bpref, slicer, damping, testsel; the shared section; the top levels cisquad and cisquad4 (vdga joins core and mirror for the block benches) |
| layout/ | the klayout.db script that draws vdga_core, its plot and its implant check |
| rtl/ | the self-test counter (selftest.sv), its clock gate and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration, constraints and report script for the counter, and the clock gate it maps onto the kit's cells |
| benches/ | ngspice decks, one a bench; fixture.spice holds the IREF mirror and the next-stage gate load |
| cisquad/ | Python measurement code: f0, Q, THD, settling and the counter's figures from ngspice output; the counter's power-down share; the behavioural model, its bench and its records |
| tests/ | pytest tests, the counter's Icarus benches (directed cases, randomised bench, reset test), planted faults |
| signoff/ | sign-off configurations (cisquad, cisquad4, vdga_core), the locked limits' copies, the pending list |
| crossings/, mismatch/, plots/ | configurations and decks of the long runs and the datasheet's curves, which CI leaves out |
| tools/ | the mismatch records' summary and the datasheet's plot generator |
| doc/ | datasheet, design notes, the plan's design review and its status, crossing and mismatch records |
