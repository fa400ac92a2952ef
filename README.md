# CISQUAD

CISQUAD is a 2.0 MHz, Q = 2 gm-C band-pass channel filter for the low-IF path of a SKY130 receiver. It is the
single-VDGA biquad of "Single VDGA-Based Dual-Mode Multifunction Biquadratic Filter and Quadrature Sinusoidal
Oscillator" (sections 3 and 4), with two resistors and two grounded capacitors. A test-enable pin turns the
same gmA, gmB, C1 and C2 into the quadrature oscillator that the filter implies, and an on-chip counter times
16 of its periods against a 16 MHz reference, so that a tester reads the centre frequency as a number.

```
 IN --1k--[TGin]--+-- P   +------------ vdga_core ------------+
                  |       | gmA: P - LP  -> +BP, -HP (4 units) |
 W ---[TGw]-------+       | gmB: BP - VCM -> +LP, +W (4 units) |
      (TE)                | gmQ: BP - VCM -> -BP (1 unit)      |
                          | gmX: BP - VCM -> -BP (2, idle)     |
                          | gmC: W - VCM  -> -W  (5 units)     |
                          +---BP---------LP---------HP----W----+
                              |          |          |
                        C1 || R1     C2 (LP)    R2 (HP)
                              +-- REF (BP's mean) --+
                              +-- limiter (TE) -----+-- slicer --> SLICE --> counter (CLK) --> COUNT, PASS, DONE
 IREF --> bias (VBN, VBNC)      vcm buffer (VDDA/2)      PD: everything off, outputs clamped
```

Every transconductor is counted in identical composite series-pair units: two NMOS lvt differential pairs
of unequal halves with crossed inputs, whose gm is the sum of two series conductances (the paper's section 2,
eqs. 2 and 3) and grows with the reference current.

## Results

The figures come from `signoff run signoff/cisquad.toml` in CI on a clean clone of commit a12d295, on the
schematic with estimated wire loads (nothing is drawn yet). Each figure is the worst over the three locked corners (typical: tt, 1.8 V, 27 C; slow: ss, 1.62 V, -20 C,
R and C high; fast: ff, 1.98 V, 85 C, R and C low) unless the row names fewer.

| row | limit | worst | where |
|---|---|---|---|
| main_typical, main: whole circuit passes its own self-test | pass = 1 | 1 | every corner |
| track: counted against BP centre frequency | +-5% | -2.70% | typical |
| track_mismatch: the same, 10 fixed seeds | +-5% | -4.16% | typical, seed 1 |
| tune_low: f0 at IREF 3.2 uA | <= 1.5 MHz | 0.77 MHz | fast, -20 C |
| tune_high: f0 at IREF 32 uA | >= 2.5 MHz | 2.74 MHz | slow, 85 C |
| q: BP Q at 2.0 MHz | 1.6-2.4 | 1.69 (to 2.08) | fast |
| settle: BP within 1 dB after PD falls | <= 5 us | 1.50 us | slow |
| thd: 50 mV peak in | <= -34 dBc | -54.3 dBc | slow |
| power at 2.0 MHz | <= 1.5 mW | 0.58 mW | typical |
| pd_current | <= 1 uA | 0.005 uA (analog only) | fast |
| filter_stable: ringing decay ratio | <= 0.1 | 0.0028 | slow |
| vcm_stable: phase margin | >= 45 deg | 58.0 deg | typical |
| osc_settle (stretch) | <= 20 us | 2.56 us | slow |
| model_f0, dynamic_range, logic rows | | not built yet | see signoff/pending |

The run ends `SIGNOFF OPEN`: every row that fails is a part not built yet and stands in signoff/pending. The
planted fault `beta_low` (loop gain 0.94) is caught by `main_typical`. CI took 6 minutes on 8 cores.

## Use

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Python 3 with numpy,
scipy and pytest, and `signoff`, the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make demo` | the main job: the whole circuit at typical, filter mode then test mode read by the counter |
| `make test` | the tests: pytest on the measurement code and the counter's Icarus cases |
| `make sim BENCH=tune CORNER=slow` | one bench at one corner |
| `make layout` | the drawn vdga_core, build/gds/vdga_core.gds, from layout/vdga_core.py |
| `make plot` | doc/vdga_core_layout.png from that GDS |
| `make headroom` | the headroom bench on the schematic at slow and fast, which CI cannot probe on the extracted core |
| `make signoff` | the whole sign-off |
| `make crossings` | each block's shortest bench at the crossings outside the locked corners (not CI; record in doc/) |
| `make mismatch` | 30-sample mismatch records of selftest at typical and slow and of q at fast (not CI; record in doc/) |
| `.ci/run` | CI: installs, builds from source, tests, runs `signoff run` on each configuration, prints signoff/pending |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, vcm, vdga_core, vdga_mirror, limiter, bpref, slicer, and the top level cisquad (vdga joins core and mirror for the block benches) |
| layout/ | the klayout.db script that draws vdga_core, and its plot |
| rtl/ | the self-test counter (selftest.sv) and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench; fixture.spice holds the IREF mirror and the next-stage gate load |
| cisquad/ | Python measurement code: f0, Q, THD, settling and the counter's figures from ngspice output |
| tests/ | pytest tests, the counter's Icarus cases, planted faults |
| signoff/ | sign-off configuration, the locked limits' copy, the pending list |
| crossings/, mismatch/ | configurations of the long runs that CI leaves out |
| tools/ | the mismatch records' summary |
| doc/ | datasheet, design notes, the plan's design review and its status, crossing and mismatch records |
