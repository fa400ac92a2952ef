# Model records

The behavioural model (cisquad.model) is cheap to evaluate once its block parameters are taken, so the long
sweeps are run on it rather than on the transistors: f0, Q and the test-mode COUNT against IREF over the
whole span, and BP THD against input level. Each corner's parameters come from the model bench at that
corner, at the IREF where its whole-filter AC run puts the centre at 2.0 MHz. The transistors' figures
beside them come from the tune bench at the model's own temperature and the thd bench at slow.

## How it is run

```
make model-records
```

For each corner this runs `signoff sim signoff/cisquad.toml model --corner CORNER --samples 0` and then
`signoff sim signoff/cisquad.toml tune --corner CORNER --samples 0 --at temp=T` (27, -20 and 85 C), and
finally `signoff sim signoff/cisquad.toml thd --corner slow --samples 0`, one simulation at a time
(2 min 40 s in all). `python3 -m cisquad.model_records` writes build/records/model-records.md and
build/records/model/model_f0_iref.png; doc/model_f0_iref.png is that plot. The figures below were made at
commit 60e89f2 on the extracted vdga_core (every other block on its schematic).

Away from the operating point the model moves each gm by its own gm measured at 3.2 uA, the operating
point and 32 uA (a parabola in log-log through the three points), BP's damping with gmQ, the output
conductances in proportion to IREF and each transfer delay as 1/gm. The parasitic capacitances and the vcm
buffer are held. COUNT is 256 MHz over the model's test-mode frequency, that of the linear loop held at its
condition by a real conductance at BP, with R1 open and gmX's damping in its place as in the circuit; the
dead-zone clamp's own pull is not in it.

## Results

- f0 at the operating point: the model is +0.47 to +0.54% above the transistors, Q within -1.5 to 0.0%.
- Span ends: with gm taken at 3.2 and 32 uA the model's f0 is +0.75 to +1.26% above the transistors at
  3.2 uA and +1.42 to +2.60% at 32 uA. A single power law (gm ~ IREF^k through the three points) had put
  them 5-9% high: k falls from the low end to the top of the span, so the fitted k, 0.767-0.803, is a
  summary, not a law to extrapolate with.
- COUNT against f0: the linear loop runs -0.35 to +0.32% from the centre at 3.2 uA and +0.43 to +0.76% at
  32 uA over the three corners. Which of the scaled terms moves it has not been taken apart.
- THD: 50 mV at slow gives -49.7 dBc on the model against -49.3 dBc on the transistors (thd bench). At
  100 mV in the model gives -31.0 to -33.4 dBc (BP 146-170 mV peak), worse than -34 dBc at every corner.
  At 150 and 200 mV in the waveforms leave the +-0.3 V over which the large-signal currents are fitted, so
  those points are not taken: a limit of the model, listed here as a miss.

### typical

Operating point 14.09 uA: f0 2.0157 MHz on the model against 2.0060 MHz on the transistors (+0.48%), Q 1.984 against 1.995; gm law k = 0.777 (gmA), 0.777 (gmB), 0.785 (gmQ), 0.777 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.6051 | 0.981 | 0.6054 | 422.9 | +0.06 |
| 4.03 | 0.7396 | 1.129 | 0.7404 | 345.7 | +0.11 |
| 5.07 | 0.8994 | 1.284 | 0.9011 | 284.1 | +0.19 |
| 6.38 | 1.0881 | 1.443 | 1.0911 | 234.6 | +0.28 |
| 8.04 | 1.3098 | 1.603 | 1.3146 | 194.7 | +0.37 |
| 10.12 | 1.5687 | 1.763 | 1.5758 | 162.5 | +0.45 |
| 12.74 | 1.8694 | 1.918 | 1.8791 | 136.2 | +0.52 |
| 16.04 | 2.2164 | 2.066 | 2.2290 | 114.8 | +0.57 |
| 20.19 | 2.6143 | 2.207 | 2.6302 | 97.3 | +0.61 |
| 25.42 | 3.0676 | 2.338 | 3.0870 | 82.9 | +0.63 |
| 32.00 | 3.5808 | 2.460 | 3.6041 | 71.0 | +0.65 |

Span ends on the transistors (tune bench): 0.5986 MHz at 3.2 uA (model 0.6051, +1.08%), 3.5206 MHz at 32 uA (model 3.5808, +1.71%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -64.9 | 18.9 |
| 20 | -58.3 | 37.6 |
| 50 | -46.9 | 92.8 |
| 100 | -33.3 | 164.5 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

### slow

Operating point 17.29 uA: f0 2.0169 MHz on the model against 2.0060 MHz on the transistors (+0.54%), Q 2.141 against 2.174; gm law k = 0.803 (gmA), 0.803 (gmB), 0.808 (gmQ), 0.806 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.5002 | 0.979 | 0.4985 | 513.5 | -0.35 |
| 4.03 | 0.6153 | 1.128 | 0.6136 | 417.2 | -0.28 |
| 5.07 | 0.7527 | 1.285 | 0.7514 | 340.7 | -0.17 |
| 6.38 | 0.9159 | 1.447 | 0.9157 | 279.6 | -0.02 |
| 8.04 | 1.1086 | 1.611 | 1.1102 | 230.6 | +0.14 |
| 10.12 | 1.3351 | 1.776 | 1.3392 | 191.2 | +0.30 |
| 12.74 | 1.5996 | 1.936 | 1.6067 | 159.3 | +0.45 |
| 16.04 | 1.9065 | 2.092 | 1.9172 | 133.5 | +0.56 |
| 20.19 | 2.2603 | 2.239 | 2.2750 | 112.5 | +0.65 |
| 25.42 | 2.6653 | 2.378 | 2.6844 | 95.4 | +0.72 |
| 32.00 | 3.1258 | 2.508 | 3.1496 | 81.3 | +0.76 |

Span ends on the transistors (tune bench): 0.4965 MHz at 3.2 uA (model 0.5002, +0.75%), 3.0466 MHz at 32 uA (model 3.1258, +2.60%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -69.1 | 20.4 |
| 20 | -65.2 | 40.8 |
| 50 | -49.7 | 100.8 |
| 100 | -31.0 | 169.5 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

### fast

Operating point 11.66 uA: f0 2.0177 MHz on the model against 2.0082 MHz on the transistors (+0.47%), Q 1.791 against 1.792; gm law k = 0.767 (gmA), 0.767 (gmB), 0.779 (gmQ), 0.767 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.7038 | 0.935 | 0.7061 | 362.6 | +0.32 |
| 4.03 | 0.8594 | 1.078 | 0.8621 | 296.9 | +0.32 |
| 5.07 | 1.0438 | 1.228 | 1.0472 | 244.5 | +0.32 |
| 6.38 | 1.2611 | 1.383 | 1.2652 | 202.3 | +0.33 |
| 8.04 | 1.5156 | 1.539 | 1.5207 | 168.3 | +0.33 |
| 10.12 | 1.8120 | 1.696 | 1.8182 | 140.8 | +0.34 |
| 12.74 | 2.1548 | 1.849 | 2.1625 | 118.4 | +0.36 |
| 16.04 | 2.5491 | 1.996 | 2.5587 | 100.0 | +0.38 |
| 20.19 | 2.9998 | 2.136 | 3.0117 | 85.0 | +0.40 |
| 25.42 | 3.5116 | 2.268 | 3.5263 | 72.6 | +0.42 |
| 32.00 | 4.0892 | 2.389 | 4.1069 | 62.3 | +0.43 |

Span ends on the transistors (tune bench): 0.6950 MHz at 3.2 uA (model 0.7038, +1.26%), 4.0320 MHz at 32 uA (model 4.0892, +1.42%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -65.3 | 16.9 |
| 20 | -58.2 | 33.7 |
| 50 | -45.7 | 82.6 |
| 100 | -33.4 | 146.4 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

BP THD on the transistors with 50 mV at slow (thd bench): -49.3 dBc.
