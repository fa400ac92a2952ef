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
commit 1fe0203 on the extracted vdga_core (every other block on its schematic).

Away from the operating point the model moves each gm by its own gm measured at 3.2 uA, the operating
point and 32 uA (a parabola in log-log through the three points), BP's damping with gmQ, the output
conductances in proportion to IREF and each transfer delay as 1/gm. The parasitic capacitances and the vcm
buffer are held. COUNT is 256 MHz over the model's test-mode frequency, that of the linear loop held at its
condition by a real conductance at BP; the dead-zone clamp's own pull (L-1) is not in it.

## Results

- f0 at the operating point: the model is +0.47 to +0.54% above the transistors, Q within -1.1 to +0.1%.
- Span ends: with gm taken at 3.2 and 32 uA the model's f0 is +0.75 to +1.26% above the transistors at
  3.2 uA and +1.45 to +2.61% at 32 uA. A single power law (gm ~ IREF^k through the three points) had put
  them 5-9% high: k falls from the low end to the top of the span, so the fitted k, 0.767-0.803, is a
  summary, not a law to extrapolate with.
- COUNT against f0: the linear loop runs -0.8% (typical), -2.0% (slow) and -0.5% (fast) under the centre
  at 3.2 uA and +0.16 to +0.52% over it at 32 uA, against +0.29, +0.30 and -0.04% at 2.0 MHz. Which of
  the scaled terms moves it has not been taken apart.
- THD: 50 mV at slow gives -49.7 dBc on the model against -49.4 dBc on the transistors (thd bench). THD
  reaches -34 dBc near 100 mV in (BP 146-170 mV peak). At 150 and 200 mV in the waveforms leave the
  +-0.3 V over which the large-signal currents are fitted, so those points are not taken: a limit of the
  model, listed here as a miss.

### typical

Operating point 14.10 uA: f0 2.0157 MHz on the model against 2.0060 MHz on the transistors (+0.48%), Q 1.984 against 1.992; gm law k = 0.777 (gmA), 0.777 (gmB), 0.785 (gmQ), 0.777 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.6050 | 0.981 | 0.6000 | 426.7 | -0.83 |
| 4.03 | 0.7395 | 1.129 | 0.7353 | 348.2 | -0.58 |
| 5.07 | 0.8993 | 1.284 | 0.8962 | 285.7 | -0.35 |
| 6.38 | 1.0880 | 1.443 | 1.0864 | 235.6 | -0.15 |
| 8.04 | 1.3097 | 1.604 | 1.3099 | 195.4 | +0.02 |
| 10.12 | 1.5686 | 1.763 | 1.5710 | 163.0 | +0.15 |
| 12.74 | 1.8693 | 1.918 | 1.8740 | 136.6 | +0.25 |
| 16.04 | 2.2162 | 2.066 | 2.2235 | 115.1 | +0.33 |
| 20.19 | 2.6141 | 2.207 | 2.6240 | 97.6 | +0.38 |
| 25.42 | 3.0674 | 2.338 | 3.0802 | 83.1 | +0.42 |
| 32.00 | 3.5805 | 2.460 | 3.5963 | 71.2 | +0.44 |

Span ends on the transistors (tune bench): 0.5985 MHz at 3.2 uA (model 0.6050, +1.08%), 3.5194 MHz at 32 uA (model 3.5805, +1.74%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -64.9 | 18.9 |
| 20 | -58.3 | 37.6 |
| 50 | -46.9 | 92.8 |
| 100 | -33.3 | 164.5 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

### slow

Operating point 17.30 uA: f0 2.0169 MHz on the model against 2.0061 MHz on the transistors (+0.54%), Q 2.141 against 2.166; gm law k = 0.803 (gmA), 0.803 (gmB), 0.808 (gmQ), 0.806 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.5002 | 0.979 | 0.4902 | 522.2 | -1.99 |
| 4.03 | 0.6152 | 1.128 | 0.6058 | 422.6 | -1.53 |
| 5.07 | 0.7526 | 1.285 | 0.7442 | 344.0 | -1.11 |
| 6.38 | 0.9158 | 1.447 | 0.9090 | 281.6 | -0.74 |
| 8.04 | 1.1085 | 1.612 | 1.1039 | 231.9 | -0.41 |
| 10.12 | 1.3349 | 1.776 | 1.3331 | 192.0 | -0.13 |
| 12.74 | 1.5993 | 1.937 | 1.6007 | 159.9 | +0.08 |
| 16.04 | 1.9062 | 2.092 | 1.9110 | 134.0 | +0.25 |
| 20.19 | 2.2600 | 2.240 | 2.2684 | 112.9 | +0.37 |
| 25.42 | 2.6650 | 2.379 | 2.6772 | 95.6 | +0.46 |
| 32.00 | 3.1254 | 2.509 | 3.1416 | 81.5 | +0.52 |

Span ends on the transistors (tune bench): 0.4965 MHz at 3.2 uA (model 0.5002, +0.75%), 3.0458 MHz at 32 uA (model 3.1254, +2.61%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -69.1 | 20.4 |
| 20 | -65.2 | 40.8 |
| 50 | -49.7 | 100.8 |
| 100 | -31.0 | 169.5 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

### fast

Operating point 11.67 uA: f0 2.0178 MHz on the model against 2.0082 MHz on the transistors (+0.47%), Q 1.791 against 1.790; gm law k = 0.767 (gmA), 0.767 (gmB), 0.779 (gmQ), 0.767 (gmC).

| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT | count against f0 (%) |
|---|---|---|---|---|---|
| 3.20 | 0.7037 | 0.935 | 0.7003 | 365.5 | -0.48 |
| 4.03 | 0.8593 | 1.078 | 0.8561 | 299.0 | -0.37 |
| 5.07 | 1.0437 | 1.228 | 1.0408 | 246.0 | -0.28 |
| 6.38 | 1.2610 | 1.383 | 1.2585 | 203.4 | -0.20 |
| 8.04 | 1.5155 | 1.540 | 1.5135 | 169.1 | -0.14 |
| 10.12 | 1.8118 | 1.696 | 1.8105 | 141.4 | -0.07 |
| 12.74 | 2.1547 | 1.849 | 2.1544 | 118.8 | -0.01 |
| 16.04 | 2.5489 | 1.996 | 2.5500 | 100.4 | +0.04 |
| 20.19 | 2.9996 | 2.136 | 3.0022 | 85.3 | +0.09 |
| 25.42 | 3.5114 | 2.268 | 3.5159 | 72.8 | +0.13 |
| 32.00 | 4.0889 | 2.389 | 4.0956 | 62.5 | +0.16 |

Span ends on the transistors (tune bench): 0.6949 MHz at 3.2 uA (model 0.7037, +1.26%), 4.0304 MHz at 32 uA (model 4.0889, +1.45%).

| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |
|---|---|---|
| 10 | -65.2 | 16.9 |
| 20 | -58.2 | 33.7 |
| 50 | -45.7 | 82.6 |
| 100 | -33.4 | 146.4 |
| 150 | not taken | swing beyond the swept 0.3 V at 150 mV in |
| 200 | not taken | swing beyond the swept 0.3 V at 200 mV in |

BP THD on the transistors with 50 mV at slow (thd bench): -49.4 dBc.
