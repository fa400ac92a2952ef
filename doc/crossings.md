# Corner crossings

The locked corners pair slow transistors with 1.62 V, -20 C and high R and C, and fast transistors with
1.98 V, 85 C and low R and C. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI, on the schematic with estimated wire loads. The
amplitude control (limiter, bpref, the limiter benches and selftest) was left out while a replacement was
being designed, and has not been run at the crossings since (signoff/pending). The configuration now names
the extracted core and holds the limiter's and selftest's rows, so `make crossings` runs them next time.

| crossing | process | VDDA | temperature | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.98 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_rc_low | ss | 1.62 V | -20 C | low |
| fast_rc_high | ff | 1.98 V | 85 C | high |
| typical_cold_high | tt | 1.98 V | -20 C | typical |

The locked slow corner is already slow and cold at 1.62 V, so slow_cold takes the top of the supply range.

## How it was run

The configuration is `crossings/cisquad.crossings.toml` (kind models, the same kit and cells as the sign-off
configuration, its own corners). Each row in it keeps the bound of the specification's row or of the
project's own row that it mirrors, now at every crossing. The tuning rows keep their own sweep over -20 C and
85 C at each crossing, as in the specification. THD runs at slow_cold and slow_rc_low, the crossings with
slow transistors at -20 C, where the specification takes it.

```
make crossings
```

It runs `signoff run -j 2 --only spec` on that configuration, then `signoff sim` for the block benches that
no row uses (bias_copy, core_gm, slicer_delay, slicer_off). The figures below come from one run at commit
58da2f4. The first run, at commit a110cc4, found the vcm buffer's phase margin at 44.9 deg at slow_rc_low;
the buffer's Miller capacitors went from 9 x 9 um to 10 x 10 um (commit 9f51b71) before the run recorded
here. The verdict of the recorded run is `SIGNOFF FAIL` with one row missed, headroom_top.

## Misses

- **headroom_top** (least VDS - VDSAT in the core at IREF = 32 uA, at least 0): -192.7 mV at fast_hot_low,
  -32.3 mV at slow_rc_low and -3.4 mV at fast_rc_high. The least margin is in xpcqxp each time, the PMOS
  cascode on gmQ's inverting branch in the mirror leaf. The project's own row takes this case at the fast
  corner (1.98 V) only, where it holds. The tuning rows still hold at these crossings (f0 at 32 uA is
  3.19 MHz or more). The fix belongs to the mirror leaf, so the case is listed as pending.
- Before the mend, **vcm_stable** (at least 45 deg): 44.9 deg at slow_rc_low; 54.0 deg after it.

No other row misses at any crossing. The lowest Q is 1.664 at slow_rc_low, 4% above its limit of 1.6.
Q's mismatch sigma is 0.060 over 30 samples at fast ("Mismatch records"), so a -3 sigma sample at that
crossing would read about 1.49, under the limit. The crossings had no mismatch run.

## Whole filter

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | typical_cold_high | limit |
|---|---|---|---|---|---|---|
| q (IREF trimmed to 2.0 MHz) | 2.124 | 1.733 | 1.664 | 2.194 | 1.925 | 1.6 to 2.4 |
| IREF for 2.0 MHz (uA) | 15.66 | 12.41 | 12.33 | 16.16 | 12.61 | |
| settle t_us | 1.502 | 1.501 | 1.502 | 1.501 | 1.502 | at most 5 |
| stable decay_ratio | 0.0030 | 0.0009 | 0.0007 | 0.0034 | 0.0018 | at most 0.1 |
| thd_dbc | -51.9 | | -54.3 | | | at most -34 |

Tuning at the two ends of the 3.2-32 uA span (span 10 everywhere, at most 10):

| crossing | f0 at 3.2 uA, -20 C / 85 C (MHz) | f0 at 32 uA, -20 C / 85 C (MHz) |
|---|---|---|
| slow_cold | 0.532 / 0.479 | 3.375 / 2.927 |
| fast_hot_low | 0.735 / 0.651 | 4.484 / 3.846 |
| slow_rc_low | 0.636 / 0.580 | 4.116 / 3.576 |
| fast_rc_high | 0.612 / 0.537 | 3.737 / 3.191 |
| typical_cold_high | 0.637 / 0.566 | 3.984 / 3.434 |

The limits are at most 1.5 MHz at the low end and at least 2.5 MHz at the high end.

## VDGA core

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | typical_cold_high | limit |
|---|---|---|---|---|---|---|
| headroom vds_margin_mv (10 uA) | 122.3 | 137.2 | 106.1 | 149.0 | 135.2 | at least 0 |
| headroom vds_margin_top_mv (32 uA) | 131.3 | **-192.7** | **-32.3** | **-3.4** | 153.4 | at least 0 |
| switch ron_in_kohm, ron_w_kohm | 0.408 | 0.473 | 1.274 | 0.235 | 0.273 | at most 2 |
| ratios ratio_q (3.2 / 10 / 32 uA) | 0.295 / 0.299 / 0.301 | 0.293 / 0.298 / 0.300 | 0.296 / 0.299 / 0.300 | 0.294 / 0.299 / 0.301 | 0.294 / 0.298 / 0.301 | 0.28 to 0.32 (stretch) |
| ratios beta (3.2 / 10 / 32 uA) | 0.797 / 0.798 / 0.799 | 0.797 / 0.797 / 0.798 | 0.797 / 0.798 / 0.800 | 0.797 / 0.798 / 0.797 | 0.797 / 0.798 / 0.798 | 0.76 to 0.84 (stretch) |
| core_gm gm_a_us (10 uA) | 97.3 | 95.2 | 94.3 | 97.3 | 103.3 | |
| core_gm gm_c_us | 121.6 | 119.0 | 117.8 | 121.7 | 129.2 | |
| core_gm phase_a_deg at 2 MHz | -0.83 | -0.95 | -0.89 | -0.96 | -0.80 | |
| core_gm rout_bp_mohm | 5.94 | 4.11 | 4.69 | 5.10 | 5.28 | over 2 (budget) |
| core_gm k (gm ~ IREF^k) | 0.830 | 0.800 | 0.841 | 0.802 | 0.824 | |
| core_gm idd_ua | 170.0 | 170.3 | 165.7 | 173.6 | 170.7 | |

The least margin at 10 uA lies in xnmqxp (fast_hot_low, fast_rc_high), xpmahp (slow_cold), the gmC tail
xuc4.xta (slow_rc_low) and xpmcw (typical_cold_high). At 32 uA it lies in xpcqxp where the row misses and
in the gmA tail xua3.xta elsewhere.

## Bias, vcm and slicer

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | typical_cold_high | limit |
|---|---|---|---|---|---|---|
| bias_copy copy_err_pct | 0.28 | 0.38 | 0.28 | 0.38 | 0.35 | 2 (budget) |
| bias_copy pin_v_max (V) | 0.874 | 0.795 | 0.874 | 0.795 | 0.846 | |
| bias_copy vds_sink (V) | 0.225 | 0.233 | 0.217 | 0.240 | 0.207 | |
| vcm_loop pm_deg | 62.1 | 62.8 | 54.0 | 80.6 | 63.6 | at least 45 |
| vcm_loop ugf_mhz | 78.1 | 34.7 | 48.5 | 43.9 | 74.1 | |
| vcm_loop zout_ohm_2mhz | 70.9 | 133.2 | 88.7 | 112.1 | 57.2 | 150 (budget) |
| slicer_delay delay_25mv_ns | 50.1 | 47.0 | 38.9 | 63.2 | 46.2 | |
| slicer_delay delay_60mv_ns | 27.3 | 25.3 | 22.5 | 32.0 | 25.5 | |
| slicer_delay delay_shift_ns | 22.8 | 21.7 | 16.5 | 31.1 | 20.8 | |
| slicer_off i_on_ua | 15.0 | 15.5 | 14.5 | 16.2 | 15.1 | 20 (budget) |
| slicer_off i_te0_na, i_pd_na | 0.027, 0.026 | 0.088, 0.065 | 0.021, 0.019 | 0.098, 0.072 | 0.027, 0.026 | |
| slicer_off slice_te0_mv | 5e-5 | 1.6e-4 | 6e-5 | 8e-5 | 4e-5 | |
| slicer_off c_bp_on_ff | 11.4 | 11.7 | 11.0 | 12.7 | 11.9 | 50 (budget) |

The bias block's copy error does not depend on R and C (it has no resistor), and its bench sweeps VDDA over
1.62-1.98 V itself, so the two slow and the two fast crossings print the same copy error. The slicer is
slowest at fast_rc_high (63 ns at 25 mV), where the high R raises the hysteresis drop on RD; a fixed delay
does not move the count, and the delay's change with amplitude (31 ns from 25 to 60 mV) only matters while
the amplitude still moves during the count.

## Not run

- The amplitude control (limiter, bpref, limiter_df, limiter_off, limiter_tran) and the whole circuit's
  selftest, which depends on it.
- power and pd, which the specification takes at typical and at fast only.

## Amplitude control and selftest at the crossings

Run at commit e4beaec's circuit, on the extracted core with the dead-zone clamp, by
`signoff sim -j 3 --samples 0 --corner slow_cold,fast_hot_low,slow_rc_low,fast_rc_high,typical_cold_high
crossings/cisquad.crossings.toml selftest limiter_df` (the same benches and rows that `make crossings` now runs).

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | typical_cold_high | limit |
|---|---|---|---|---|---|---|
| selftest pass | 1 | 1 | 1 | 0 | 1 | 1 |
| track_err_pct | -1.68 | -0.51 | -0.34 | -1.85 | -0.98 | +-5 (own +-1.5) |
| osc_err_pct | -1.54 | -0.37 | +0.11 | -2.24 | -0.89 | own +-0.5 |
| osc_mv (held) | 57.1 | 37.9 | 32.6 | 70.8 | 40.4 | 25-60 |
| h3_dbc | -22.5 | -29.2 | -26.4 | -25.1 | -24.4 | own stretch -35 |
| limiter_df vth_mv | 26.0 | 23.2 | 20.6 | 28.7 | 23.7 | |

The miss: at fast_rc_high (fast transistors, 1.98 V, 85 C, R and C high) the clamp holds BP at 70.8 mV, over
the 60 mV window, so the self-test reports pass = 0 although its count reads -1.85%. High R lowers the damping
(the excess loop gain is largest there) and raises the clamp's threshold drop. The case is listed in
signoff/pending; a row cannot carry an R and C crossing (the same tool limit as vcm_stable's case).

## selftest and q with test mode damped by gm ratios

Run at commit 09e0fa8 (R1 open and gmX on in test mode, excess gain 0.16; the first slicer) by
`signoff sim -j 2 --samples 0 --corner slow_cold,fast_hot_low,slow_rc_low,fast_rc_high,typical_cold_high
--out build/records/crossings_selftest crossings/cisquad.crossings.toml selftest`, and the same for q.

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | typical_cold_high | limit |
|---|---|---|---|---|---|---|
| selftest pass | 1 | 1 | 1 | 0 | 1 | 1 |
| track_err_pct | -0.14 | -0.51 | -0.34 | -1.09 | -0.21 | +-5 (own +-1.5) |
| osc_err_pct | -0.23 | -0.04 | +0.27 | -0.97 | +0.01 | own +-0.5 |
| osc_mv (held) | 51.7 | 35.3 | 31.9 | 60.1 | 37.2 | 25-60 |
| h3_dbc | -27.2 | -31.9 | -27.7 | -30.4 | -28.1 | own stretch -35 |
| q | 2.150 | 1.792 | 1.723 | 2.228 | 1.968 | 1.6-2.4 |

The tracking error is within 1.1% at every crossing. fast_rc_high still fails its self-test, now by
0.1 mV: the clamp holds BP at 60.1 mV there, because its knee grows with R (signoff/pending:
crossing_clamp_fast_rc_high and amplitude_knee). Opening R1 in test mode leaves Q in filter mode where it was
(1.723 at slow_rc_low, the least). The slicer changed after this run (commit 8a93988); the crossings were
not run again.
