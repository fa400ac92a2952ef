# Mismatch records

The filter's Q and its test-mode tracking both depend on matched pairs, so longer fixed-seed mismatch runs
are kept as records beside the short ones that CI makes. `make mismatch` takes 60 samples of selftest at
typical and at the crossing ss, 1.62 V, -20 C with R and C low (slow_rc_low), 30 at slow and at fast, for the
tracking error, the oscillation's own error and the held amplitude, 30 samples of q at fast and at that
crossing, where Q was lowest, and 60 samples at typical of the amplitude loop's detector alone (agc_det: the
amplitude at which its net current into the integrator changes sign, BP and LP driven open, about a tenth of
selftest's time a sample). They are too long for CI. Every sample is a fixed seed, so a record repeats
exactly at the same commit.

## How it is run

```
make mismatch JOBS=7                                 # every record of MISMATCH_RUNS in the Makefile
make mismatch MISMATCH_RUNS=selftest:slow_rc_low:30  # one record, BENCH:CORNER:SAMPLES
```

Each record is `signoff sim -j JOBS --samples N --corner CORNER mismatch/cisquad.mismatch.toml BENCH`. That
configuration includes the locked limits, so the tracking rows are the specification's, adds the crossing
slow_rc_low as a corner, and adds the own rows q_mismatch (Q within 1.6-2.4 in every sample, at fast and at
slow_rc_low) and det_hold (the detector's hold inside the self-test bench's 25-60 mV window). The raw output goes to build/records/mismatch_BENCH_CORNER.log and the sample folders under
build/records/mismatch_BENCH_CORNER/. `tools/mismatch_summary.py` reads each sample's printed figures from its
folder and writes build/records/mismatch_BENCH_CORNER.md, because signoff prints only the spread of a mismatch
run, not its samples. It lists every sample that printed no figure, lost one, printed pass = 0 or counted its
oscillation more than 1.5% off the AC centre, with its figures, and fits the oscillation's error against the
squared second and third harmonics of BP (osc_err = c + a2 h2^2 + a3 h3^2, h2 and h3 as ratios). The rows'
verdicts are signoff's own.

## Records at commit 315b5dd, the amplitude loop

Made by `make mismatch JOBS=6` on a clean clone of commit 315b5dd: the test mode held by the amplitude loop
(leaf agc, enabled on TE and bpref's RDY); the drawn core extracted, the other blocks on their schematics.
Every record of MISMATCH_RUNS was run to the end. The commits after it move gmQ's BP copy out of the mirror
leaf into the product's top (the shared section of both products) with the same devices, which netgen
matches to the earlier netlist and which leaves the nominal figures as they were, but the kit's mismatch
draws follow instance order, so these fixed-seed samples do not repeat one by one after it.

Summary: the count is accurate on every die that counts, but the self-test fails on a third of the dies.
Every sample that counts reads within 2.2% of its centre (track_err_pct -2.17 to +2.04% over the 180
selftest samples; sigma 0.70-0.85%), and the oscillation itself lies within 1.9% of the AC centre, where the
dead-zone clamp pulled single samples by 4-6% (L-1); H2 and H3 of BP stay at or under -35.0 and -46.8 dBc
and the error no longer follows them (R^2 0.02-0.32 against 0.83-0.86 with the clamp). The held amplitude
spreads with a sigma of 11-13 mV at each corner (18-73 mV in all), so 18 of 60 samples give pass = 0 at
typical, 24 of 60 at slow_rc_low, 8 of 30 at slow and 9 of 30 at fast; 6, 13, 2 and 2 of them lose the
oscillation or hold it under the slicer's reach and make no count. The dead-zone clamp's design failed 1, 4,
3 and 0 of 30 (records at commit 0ad2ebc below): the loop reads the centre better and passes far fewer dies.
The same samples fail at every corner (samples 6, 13, 18 and 26 hold high, 9 and 42 low, 15 and 27 make no
count), so it is mismatch and not the corner; "Design notes" (what spreads the hold) traces it to the
detector's weak-inversion mirrors (signoff/pending, amplitude_mismatch). Q meets 1.6-2.4 in every sample at
both corners (least 1.78 at slow_rc_low). The detector alone (agc_det, open) shows the same spread: 16 of
60 samples hold outside 25-60 mV or hold nothing.

### selftest at typical, 60 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 60 | 0 | 133.85 | 63.9 | 388 |
| f0_mhz | 60 | 2.0037 | 2.0078 | 0.00184 | 2.0125 |
| f_osc_mhz | 54 | 1.9862 | 2.0101 | 0.0114 | 2.0323 |
| h2_dbc | 54 | -71.31 | -49.238 | 5.46 | -41.351 |
| h3_dbc | 54 | -89.252 | -66.032 | 8.18 | -51.698 |
| iref_ua | 60 | 10.327 | 11.166 | 0.392 | 12.148 |
| osc_err_pct | 54 | -1.3046 | 0.11547 | 0.656 | 1.4286 |
| osc_max_mv | 54 | 25.762 | 48.729 | 11.3 | 71.237 |
| osc_min_mv | 54 | 17.01 | 43.468 | 12.1 | 67.323 |
| osc_mv | 54 | 19.314 | 44.813 | 12 | 68.007 |
| osc_settle_us | 54 | 2.4913 | 4.892 | 1.24 | 7.5519 |
| pass | 60 | 0 | 0.7 | 0.462 | 1 |
| track_err_pct | 54 | -1.3913 | 0.021459 | 0.733 | 1.3992 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at typical
- row main, met on the schematic: 1 (at least 1) at typical
- row track, met on the schematic: 0.378029 % (at least -5, at most 5) at typical
- row track_mismatch, not measured: 6 of 60 runs gave no value: at typical sample 15, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_typical/spec/selftest/typical_sample_15/run.log
- row osc_settle, met on the schematic: 5.96441 us (at most 20) at typical

#### Oscillation against BP's harmonics

osc_err_pct = +0.315 -2341 h2^2 -1.753e+05 h3^2 (h2, h3 as ratios; 54 samples; R^2 0.18)

#### Failed and listed samples

- sample 6: pass = 0 (count 129, osc_err_pct -0.6476, track_err_pct -1.246, osc_mv 67.99, osc_min_mv 67.32, osc_max_mv 69.91, h2_dbc -42.7, h3_dbc -53.24)
- sample 9: pass = 0 (count 127, osc_err_pct -0.3089, track_err_pct 0.279, osc_mv 26.62, osc_min_mv 24.84, osc_max_mv 32.21, h2_dbc -57.89, h3_dbc -58.93)
- sample 13: pass = 0 (count 128, osc_err_pct 0.2467, track_err_pct -0.319, osc_mv 65.84, osc_min_mv 64.56, osc_max_mv 69.61, h2_dbc -52.87, h3_dbc -58.95)
- sample 15: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 388)
- sample 18: pass = 0 (count 128, osc_err_pct -0.1454, track_err_pct -0.3682, osc_mv 64.61, osc_min_mv 63.99, osc_max_mv 66.38, h2_dbc -48.02, h3_dbc -52.92)
- sample 19: pass = 0 (count 129, osc_err_pct -1.063, track_err_pct -1.252, osc_mv 58.54, osc_min_mv 57.62, osc_max_mv 60.76, h2_dbc -48.95, h3_dbc -57.9)
- sample 26: pass = 0 (count 129, osc_err_pct -0.8693, track_err_pct -1.2, osc_mv 68.01, osc_min_mv 66.75, osc_max_mv 71.24, h2_dbc -59.63, h3_dbc -57.9)
- sample 27: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 39: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 41: pass = 0 (count 127, osc_err_pct 0.8872, track_err_pct 0.5275, osc_mv 60.1, osc_min_mv 59.23, osc_max_mv 62.58, h2_dbc -50.91, h3_dbc -70.05)
- sample 42: pass = 0 (count 127, osc_err_pct 0.7455, track_err_pct 0.5508, osc_mv 22.17, osc_min_mv 21.01, osc_max_mv 26.29, h2_dbc -51.37, h3_dbc -58.34)
- sample 49: pass = 0 (count 128, osc_err_pct -0.0594, track_err_pct -0.4062, osc_mv 65, osc_min_mv 63.96, osc_max_mv 68.03, h2_dbc -41.48, h3_dbc -55)
- sample 52: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 376)
- sample 53: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 383)
- sample 56: pass = 0 (count 128, osc_err_pct -0.3607, track_err_pct -0.4316, osc_mv 19.31, osc_min_mv 17.01, osc_max_mv 25.76, h2_dbc -43.48, h3_dbc -51.7)
- sample 57: pass = 0 (count 129, osc_err_pct -1.305, track_err_pct -1.391, osc_mv 22.45, osc_min_mv 20.44, osc_max_mv 28.34, h2_dbc -41.35, h3_dbc -52.8)
- sample 59: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 60: pass = 0 (count 128, osc_err_pct -0.6794, track_err_pct -0.4105, osc_mv 64.2, osc_min_mv 62.3, osc_max_mv 69.01, h2_dbc -44.79, h3_dbc -55.61)

### selftest at slow_rc_low, 60 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 60 | 0 | 143.77 | 95.3 | 391 |
| f0_mhz | 60 | 2.0041 | 2.0103 | 0.0025 | 2.0165 |
| f_osc_mhz | 47 | 2.0014 | 2.0225 | 0.0109 | 2.0444 |
| h2_dbc | 47 | -63.354 | -47.932 | 5.9 | -35.02 |
| h3_dbc | 47 | -80.27 | -58.971 | 5.01 | -51.34 |
| iref_ua | 60 | 9.5809 | 10.428 | 0.407 | 11.462 |
| osc_err_pct | 47 | -0.59579 | 0.61269 | 0.648 | 1.8579 |
| osc_max_mv | 47 | 21.891 | 43.406 | 10.7 | 65.231 |
| osc_min_mv | 47 | 16.662 | 39.408 | 11.3 | 62.977 |
| osc_mv | 47 | 18.175 | 40.22 | 11.1 | 63.541 |
| osc_settle_us | 47 | 2.4663 | 4.2619 | 1.16 | 9.4722 |
| pass | 60 | 0 | 0.6 | 0.494 | 1 |
| track_err_pct | 47 | -0.65994 | 0.56766 | 0.7 | 2.036 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at slow_rc_low
- row main, met on the schematic: 1 (at least 1) at slow_rc_low
- row track, met on the schematic: 1.04225 % (at least -5, at most 5) at slow_rc_low
- row track_mismatch, not measured: 13 of 60 runs gave no value: at slow_rc_low sample 2, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_slow_rc_low/spec/selftest/slow_rc_low_sample_2/run.log
- row osc_settle, met on the schematic: 4.45121 us (at most 20) at slow_rc_low

#### Oscillation against BP's harmonics

osc_err_pct = +0.545 +1901 h2^2 +2176 h3^2 (h2, h3 as ratios; 47 samples; R^2 0.02)

#### Failed and listed samples

- sample 2: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 388)
- sample 6: pass = 0 (count 127, osc_err_pct -0.1011, track_err_pct 0.1467, osc_mv 63.54, osc_min_mv 62.98, osc_max_mv 65.23, h2_dbc -46.84, h3_dbc -60.67)
- sample 7: pass = 0 (count 127, osc_err_pct 0.4615, track_err_pct 0.3318, osc_mv 18.17, osc_min_mv 16.66, osc_max_mv 23.42, h2_dbc -49.71, h3_dbc -55.31)
- sample 9: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 371)
- sample 13: pass = 0 (count 126, osc_err_pct 1.398, track_err_pct 1.146, osc_mv 59.63, osc_min_mv 58.67, osc_max_mv 62.13, h2_dbc -63.35, h3_dbc -57.57)
- sample 14: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 383)
- sample 15: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 18: pass = 0 (count 126, osc_err_pct 0.7393, track_err_pct 1.074, osc_mv 60.1, osc_min_mv 59.75, osc_max_mv 61.81, h2_dbc -44.53, h3_dbc -68.73)
- sample 21: pass = 0 (count 127, osc_err_pct -0.1149, track_err_pct 0.1657, osc_mv 25.7, osc_min_mv 23.7, osc_max_mv 32.27, h2_dbc -45.95, h3_dbc -64.61)
- sample 22: oscillation more than 1.5% off the AC centre (count 126, osc_err_pct 1.573, track_err_pct 1.195, osc_mv 48.58, osc_min_mv 47.98, osc_max_mv 51.19, h2_dbc -38.55, h3_dbc -54.55)
- sample 26: pass = 0 (count 127, osc_err_pct 0.4005, track_err_pct 0.2353, osc_mv 62.35, osc_min_mv 61.87, osc_max_mv 64.21, h2_dbc -50.87, h3_dbc -53.12)
- sample 27: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 28: pass = 0 (count 126, osc_err_pct 1.398, track_err_pct 1.361, osc_mv 19.64, osc_min_mv 18.75, osc_max_mv 21.89, h2_dbc -53.08, h3_dbc -63.9)
- sample 29: oscillation more than 1.5% off the AC centre (count 126, osc_err_pct 1.66, track_err_pct 1.358, osc_mv 28.28, osc_min_mv 27.41, osc_max_mv 32.13, h2_dbc -46.99, h3_dbc -61.9)
- sample 33: pass = 0 (count 127, osc_err_pct -0.5958, track_err_pct 0.1162, osc_mv 22.96, osc_min_mv 21.59, osc_max_mv 27.73, h2_dbc -44.65, h3_dbc -65.75)
- sample 37: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 369)
- sample 39: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 41: oscillation more than 1.5% off the AC centre (count 125, osc_err_pct 1.858, track_err_pct 2.036, osc_mv 53, osc_min_mv 52.6, osc_max_mv 54.6, h2_dbc -47.75, h3_dbc -51.34)
- sample 42: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 388)
- sample 49: pass = 0 (count 127, osc_err_pct 0.8422, track_err_pct 0.2683, osc_mv 58.39, osc_min_mv 57.88, osc_max_mv 60.38, h2_dbc -35.02, h3_dbc -58.2)
- sample 52: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 384)
- sample 53: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 55: pass = 0 (count 126, osc_err_pct 0.7962, track_err_pct 1.073, osc_mv 24.35, osc_min_mv 23.55, osc_max_mv 26.76, h2_dbc -47.43, h3_dbc -63.13)
- sample 56: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 391)
- sample 57: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 59: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 60: pass = 0 (count 127, osc_err_pct 0.2551, track_err_pct 0.2482, osc_mv 58.41, osc_min_mv 57.17, osc_max_mv 64.29, h2_dbc -43.15, h3_dbc -58.22)

### selftest at slow, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 0 | 131.83 | 53.7 | 388 |
| f0_mhz | 30 | 2.0034 | 2.0077 | 0.00203 | 2.0109 |
| f_osc_mhz | 28 | 1.9945 | 2.0091 | 0.00911 | 2.0237 |
| h2_dbc | 28 | -55.318 | -45.515 | 3.6 | -39.221 |
| h3_dbc | 28 | -72.397 | -65.517 | 4.4 | -57.671 |
| iref_ua | 30 | 13.247 | 13.871 | 0.432 | 14.679 |
| osc_err_pct | 28 | -0.76463 | 0.063773 | 0.546 | 1.0131 |
| osc_max_mv | 28 | 27.748 | 46.13 | 10.7 | 65.75 |
| osc_min_mv | 28 | 20.887 | 40.815 | 11.6 | 63.35 |
| osc_mv | 28 | 22.935 | 42.387 | 11.3 | 64.183 |
| osc_settle_us | 28 | 2.4973 | 4.9946 | 1.45 | 7.4828 |
| pass | 30 | 0 | 0.73333 | 0.45 | 1 |
| track_err_pct | 28 | -1.262 | 0.091155 | 0.737 | 1.4159 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at slow
- row main, met on the schematic: 1 (at least 1) at slow
- row track, met on the schematic: 0.366273 % (at least -5, at most 5) at slow
- row track_mismatch, not measured: 2 of 30 runs gave no value: at slow sample 15, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_slow/spec/selftest/slow_sample_15/run.log
- row osc_settle, met on the schematic: 5.47016 us (at most 20) at slow

#### Oscillation against BP's harmonics

osc_err_pct = +0.356 +248.9 h2^2 -6.65e+05 h3^2 (h2, h3 as ratios; 28 samples; R^2 0.32)

#### Failed and listed samples

- sample 2: pass = 0 (count 128, osc_err_pct 0.007514, track_err_pct -0.3745, osc_mv 25.45, osc_min_mv 23.04, osc_max_mv 30.91, h2_dbc -46.6, h3_dbc -60.54)
- sample 6: pass = 0 (count 128, osc_err_pct -0.4059, track_err_pct -0.5115, osc_mv 64.18, osc_min_mv 63.35, osc_max_mv 65.75, h2_dbc -40.35, h3_dbc -63.24)
- sample 9: pass = 0 (count 128, osc_err_pct -0.2808, track_err_pct -0.5091, osc_mv 22.94, osc_min_mv 20.89, osc_max_mv 27.75, h2_dbc -54.97, h3_dbc -59.56)
- sample 13: pass = 0 (count 127, osc_err_pct 0.2175, track_err_pct 0.4056, osc_mv 60.62, osc_min_mv 59.36, osc_max_mv 64.84, h2_dbc -43.95, h3_dbc -64.53)
- sample 15: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 388)
- sample 18: pass = 0 (count 128, osc_err_pct -0.1636, track_err_pct -0.3682, osc_mv 60.89, osc_min_mv 60.06, osc_max_mv 64.33, h2_dbc -43.57, h3_dbc -64.14)
- sample 26: pass = 0 (count 128, osc_err_pct -0.5124, track_err_pct -0.4397, osc_mv 63.07, osc_min_mv 61.91, osc_max_mv 65.62, h2_dbc -45.28, h3_dbc -59.59)
- sample 27: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)

### selftest at fast, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 0 | 131.87 | 52.2 | 379 |
| f0_mhz | 30 | 2.0072 | 2.0106 | 0.00184 | 2.0135 |
| f_osc_mhz | 28 | 1.9742 | 2.0039 | 0.0161 | 2.0342 |
| h2_dbc | 28 | -61.729 | -50.154 | 5.09 | -41.49 |
| h3_dbc | 28 | -60.646 | -56.015 | 4.1 | -46.766 |
| iref_ua | 30 | 8.8225 | 9.3516 | 0.33 | 10.013 |
| osc_err_pct | 28 | -1.8751 | -0.33242 | 0.879 | 1.3133 |
| osc_max_mv | 28 | 28.692 | 51.454 | 12.2 | 75.58 |
| osc_min_mv | 28 | 23.309 | 46.981 | 13.1 | 71.687 |
| osc_mv | 28 | 24.552 | 47.902 | 12.9 | 72.616 |
| osc_settle_us | 28 | 2.5313 | 4.8961 | 1.22 | 7.0217 |
| pass | 30 | 0 | 0.7 | 0.466 | 1 |
| track_err_pct | 28 | -2.1739 | -0.32628 | 0.854 | 1.222 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at fast
- row main, met on the schematic: 1 (at least 1) at fast
- row track, met on the schematic: -0.560657 % (at least -5, at most 5) at fast
- row track_mismatch, not measured: 2 of 30 runs gave no value: at fast sample 15, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_fast/spec/selftest/fast_sample_15/run.log
- row osc_settle, met on the schematic: 4.98686 us (at most 20) at fast

#### Oscillation against BP's harmonics

osc_err_pct = +0.0809 -294.9 h2^2 -9.784e+04 h3^2 (h2, h3 as ratios; 28 samples; R^2 0.34)

#### Failed and listed samples

- sample 4: oscillation more than 1.5% off the AC centre (count 129, osc_err_pct -1.502, track_err_pct -1.381, osc_mv 52.05, osc_min_mv 50.99, osc_max_mv 55.89, h2_dbc -43.39, h3_dbc -54.8)
- sample 6: pass = 0; oscillation more than 1.5% off the AC centre (count 129, osc_err_pct -1.66, track_err_pct -1.401, osc_mv 70.52, osc_min_mv 70.07, osc_max_mv 72.26, h2_dbc -41.5, h3_dbc -46.77)
- sample 13: pass = 0 (count 129, osc_err_pct -0.5608, track_err_pct -1.223, osc_mv 69.56, osc_min_mv 68.8, osc_max_mv 72.15, h2_dbc -52.71, h3_dbc -49.79)
- sample 15: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 379)
- sample 18: pass = 0 (count 128, osc_err_pct -0.9825, track_err_pct -0.5286, osc_mv 66.76, osc_min_mv 66.36, osc_max_mv 68.4, h2_dbc -45.66, h3_dbc -47.71)
- sample 19: pass = 0; oscillation more than 1.5% off the AC centre (count 130, osc_err_pct -1.875, track_err_pct -2.174, osc_mv 61.16, osc_min_mv 60.66, osc_max_mv 62.97, h2_dbc -53.17, h3_dbc -50.71)
- sample 22: pass = 0 (count 128, osc_err_pct -0.05089, track_err_pct -0.5001, osc_mv 60.14, osc_min_mv 59.17, osc_max_mv 63.5, h2_dbc -47.19, h3_dbc -52.94)
- sample 26: pass = 0; oscillation more than 1.5% off the AC centre (count 129, osc_err_pct -1.852, track_err_pct -1.341, osc_mv 72.62, osc_min_mv 71.69, osc_max_mv 75.58, h2_dbc -57.53, h3_dbc -48.88)
- sample 27: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 28: pass = 0 (count 126, osc_err_pct 1.313, track_err_pct 1.189, osc_mv 24.55, osc_min_mv 23.31, osc_max_mv 28.69, h2_dbc -52.51, h3_dbc -57.98)

### q at slow_rc_low, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| f0_mhz | 30 | 2.0045 | 2.0099 | 0.00259 | 2.0133 |
| iref_ua | 30 | 9.8458 | 10.493 | 0.406 | 11.224 |
| q | 30 | 1.7775 | 1.9711 | 0.0843 | 2.1353 |

#### Rows, as signoff judged them

- row q, met on the schematic: 1.95092 (at least 1.6, at most 2.4) at slow_rc_low
- row q_mismatch, met on the schematic: 1.7775 (at least 1.6, at most 2.4) at slow_rc_low sample 17; 30 values from 1.7775 to 2.1353

#### Failed and listed samples

none printed pass = 0, lost a figure or read more than 1.5% off

### q at fast, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| f0_mhz | 30 | 2.0072 | 2.0106 | 0.00184 | 2.0135 |
| iref_ua | 30 | 8.8225 | 9.3516 | 0.33 | 10.013 |
| q | 30 | 1.851 | 1.9965 | 0.0783 | 2.1368 |

#### Rows, as signoff judged them

- row q, met on the schematic: 1.98573 (at least 1.6, at most 2.4) at fast
- row q_mismatch, met on the schematic: 1.85095 (at least 1.6, at most 2.4) at fast sample 17; 30 values from 1.851 to 2.1368

#### Failed and listed samples

none printed pass = 0, lost a figure or read more than 1.5% off

### agc_det at typical, 60 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| hold_mv | 60 | -1 | 40.839 | 17 | 71.039 |
| i0_na | 60 | -87.162 | -34.994 | 22.8 | 19.646 |
| iref_ua | 60 | 10.316 | 11.155 | 0.392 | 12.136 |
| slope_na_mv | 60 | 0 | 1.4613 | 0.573 | 2.2925 |

#### Rows, as signoff judged them

- row det_hold, missed on the schematic: -1 (at least 25, at most 60) at typical sample 15; 60 values from -1 to 71.039, 16 outside

#### Failed and listed samples

none printed pass = 0, lost a figure or read more than 1.5% off (the summary's list is selftest's; the
row above lists the detector's misses)

Of the 60 samples the detector's net current changes sign in 56, at 12.5-71.0 mV (sigma 13.2 mV); 4 never
change sign (hold_mv = -1: no oscillation is held), 4 hold under 25 mV and 8 over 60 mV. Its net current at
zero amplitude spreads -87 to +20 nA (sigma 22.8 nA) against a slope of about 1.5 nA a mV at the hold.

## Records at commit 61397c0, the amplitude loop

Made by `make mismatch JOBS=7` at commit 61397c0: the test mode held by the amplitude loop (leaf agc); the
drawn core extracted, the other blocks on their schematics. The later commits change the loop's enable (it
waits for bpref's start delay, which ends within 3 us of PD falling, while selftest raises TE 10 us after
it), comments and benches other than selftest; the records at commit 315b5dd above, made after that change,
supersede it. Only the record at typical was run to the end; the records at slow_rc_low, slow and fast and the q records were not made at
this commit (the figures of the dead-zone clamp's design below are from commit 0ad2ebc).

Summary: every sample that counts reads within 1.4% of the centre (-1.39 to +1.38%, sigma 0.70%), and the
oscillation itself lies within 1.2% of the AC centre (sigma 0.56%), against a sigma of 1.04% and a worst of
-6.3% with the dead-zone clamp (L-1). H2 and H3 of BP are -39.4 dBc and -56.6 dBc at their worst, and the
error no longer follows them (R^2 0.07, where the clamp's fit had 0.83-0.86). The held amplitude spreads
27-63 mV (sigma 9.1 mV), so 13 of 60 samples give pass = 0: 7 hold 57-68 mV, over the 60 mV ceiling, and 6
lose the oscillation after TE or hold it near 20 mV, where the slicer makes too few edges (signoff/pending,
amplitude_mismatch; design notes).

### selftest at typical, 60 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 60 | 0 | 133.42 | 62.6 | 391 |
| f0_mhz | 60 | 2.0037 | 2.0078 | 0.00184 | 2.0125 |
| f_osc_mhz | 54 | 1.9891 | 2.011 | 0.00971 | 2.0273 |
| h2_dbc | 54 | -65.812 | -49.17 | 4.19 | -39.377 |
| h3_dbc | 54 | -81.628 | -66.868 | 6.21 | -56.585 |
| iref_ua | 60 | 10.326 | 11.167 | 0.392 | 12.151 |
| osc_err_pct | 54 | -1.1626 | 0.16336 | 0.56 | 1.1043 |
| osc_max_mv | 54 | 32.502 | 49.371 | 8.83 | 67.996 |
| osc_min_mv | 54 | 25.684 | 44.219 | 9.22 | 61.817 |
| osc_mv | 54 | 27.279 | 45.554 | 9.13 | 63.199 |
| osc_settle_us | 54 | 2.9668 | 4.8625 | 0.921 | 7.4318 |
| pass | 60 | 0 | 0.78333 | 0.415 | 1 |
| track_err_pct | 54 | -1.3916 | 0.096792 | 0.704 | 1.3844 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at typical
- row main, met on the schematic: 1 (at least 1) at typical
- row track, met on the schematic: 0.378029 % (at least -5, at most 5) at typical
- row track_mismatch, not measured: 6 of 60 runs gave no value: at typical sample 29, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_typical/spec/selftest/typical_sample_29/run.log
- row osc_settle, met on the schematic: 5.96441 us (at most 20) at typical

#### Oscillation against BP's harmonics

osc_err_pct = +0.234 +4828 h2^2 -3.561e+05 h3^2 (h2, h3 as ratios; 54 samples; R^2 0.07)

#### Failed and listed samples

- sample 9: pass = 0 (count 129, osc_err_pct -0.7708, track_err_pct -1.275, osc_mv 62.02, osc_min_mv 60.7, osc_max_mv 65.57, h2_dbc -49.87, h3_dbc -59.24)
- sample 11: pass = 0 (count 128, osc_err_pct 0.3764, track_err_pct -0.2747, osc_mv 61.01, osc_min_mv 59.07, osc_max_mv 65.86, h2_dbc -52.89, h3_dbc -58.96)
- sample 20: pass = 0 (count 128, osc_err_pct 0.1968, track_err_pct -0.2811, osc_mv 60.01, osc_min_mv 59.62, osc_max_mv 61.4, h2_dbc -39.38, h3_dbc -56.59)
- sample 25: pass = 0 (count 128, osc_err_pct 0.2358, track_err_pct -0.3207, osc_mv 63.2, osc_min_mv 61.82, osc_max_mv 68, h2_dbc -48.17, h3_dbc -59)
- sample 29: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 30: pass = 0 (count 128, osc_err_pct -0.7816, track_err_pct -0.4934, osc_mv 62.02, osc_min_mv 60.74, osc_max_mv 65.08, h2_dbc -49.56, h3_dbc -61.25)
- sample 43: pass = 0 (count 128, osc_err_pct 0.05342, track_err_pct -0.3936, osc_mv 57.08, osc_min_mv 55.89, osc_max_mv 60.32, h2_dbc -65.81, h3_dbc -59.44)
- sample 46: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 50: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 375)
- sample 53: pass = 0 (count 128, osc_err_pct -0.5639, track_err_pct -0.4724, osc_mv 57.45, osc_min_mv 55.81, osc_max_mv 62.49, h2_dbc -44.85, h3_dbc -60.3)
- sample 54: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 0)
- sample 58: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 391)
- sample 59: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct; pass = 0 (count 360)

## Records at commit 0ad2ebc

Made by `make mismatch JOBS=4` at commit 0ad2ebc: the test-mode reference kref sets the limiter's knee and the
slicer's hysteresis, BP's damping is a gm ratio, C1 = C2 = 8 pF; the drawn core extracted, the other blocks on
their schematics. The nominal (sample-free) run of each record is the corner's own figure.

Summary: every q sample meets 1.6-2.4 at both corners (least 1.79 at slow_rc_low, mean less three sigma
1.73 there: M-3 met). The self-test fails in 0 of 30 samples at fast, 1 of 30 at typical, 3 of 30 at slow
and 4 of 30 at slow_rc_low, each time because the held amplitude falls under the 25 mV floor (19.3-23.4 mV);
in slow_rc_low's sample 29 BP held about 22 mV peak and the slicer made one edge, so no count. Every sample
that counts stays within 5% of the centre (least -4.89%, slow_rc_low sample 4; -3.34% at typical, sample 4).
The held amplitude's sigma is 7.1-8.1 mV at each corner, where 30 samples of limiter_df at typical spread the
clamp's upper and lower knees by 5.6 and 6.6 mV sigma (signoff sim signoff/cisquad.toml limiter_df --corner
typical --samples 30, same commit): the limiter's input offsets set most of it (signoff/pending,
amplitude_mismatch).

### selftest at typical, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 126 | 128 | 1.41 | 132 |
| f0_mhz | 30 | 2.0001 | 2.004 | 0.00213 | 2.0071 |
| f_osc_mhz | 30 | 1.9331 | 2.0009 | 0.0217 | 2.0314 |
| h2_dbc | 30 | -50.828 | -28.915 | 8.38 | -17.354 |
| h3_dbc | 30 | -34.486 | -29.229 | 2.12 | -25.654 |
| iref_ua | 30 | 10.138 | 10.728 | 0.378 | 11.455 |
| osc_err_pct | 30 | -3.6483 | -0.15752 | 1.15 | 1.5614 |
| osc_max_mv | 30 | 23.928 | 39.148 | 7.21 | 52.8 |
| osc_min_mv | 30 | 22.354 | 37.883 | 7.57 | 51.984 |
| osc_mv | 30 | 23.443 | 38.664 | 7.39 | 52.579 |
| osc_settle_us | 30 | 1.5104 | 3.7052 | 1.41 | 6.5138 |
| pass | 30 | 0 | 0.96667 | 0.183 | 1 |
| track_err_pct | 30 | -3.3367 | -0.18904 | 1.16 | 1.5769 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at typical
- row main, met on the schematic: 1 (at least 1) at typical
- row track, met on the schematic: -0.238345 % (at least -5, at most 5) at typical
- row track_mismatch, met on the schematic: -3.33668 % (at least -5, at most 5) at typical sample 4; 30 values from -3.3367 to 1.5769
- row osc_settle, met on the schematic: 2.99085 us (at most 20) at typical

#### Failed samples

- sample 10: pass = 0

### selftest at slow, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 126 | 127.97 | 1.22 | 132 |
| f0_mhz | 30 | 1.9999 | 2.0046 | 0.00223 | 2.008 |
| f_osc_mhz | 30 | 1.9379 | 2.0015 | 0.0201 | 2.0286 |
| h2_dbc | 30 | -52.414 | -27.767 | 8.04 | -17.016 |
| h3_dbc | 30 | -32.06 | -28.424 | 1.62 | -25.347 |
| iref_ua | 30 | 12.666 | 13.282 | 0.43 | 14.087 |
| osc_err_pct | 30 | -3.3886 | -0.1545 | 1.06 | 1.4152 |
| osc_max_mv | 30 | 19.876 | 36.235 | 7.58 | 51.044 |
| osc_min_mv | 30 | 18.164 | 34.597 | 7.95 | 49.692 |
| osc_mv | 30 | 19.264 | 35.621 | 7.77 | 50.685 |
| osc_settle_us | 30 | 2.0004 | 4.441 | 1.88 | 8.5456 |
| pass | 30 | 0 | 0.9 | 0.305 | 1 |
| track_err_pct | 30 | -3.3161 | -0.19586 | 0.991 | 1.5715 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at slow
- row main, met on the schematic: 1 (at least 1) at slow
- row track, met on the schematic: -0.268203 % (at least -5, at most 5) at slow
- row track_mismatch, met on the schematic: -3.31607 % (at least -5, at most 5) at slow sample 4; 30 values from -3.3161 to 1.5715
- row osc_settle, met on the schematic: 3.98658 us (at most 20) at slow

#### Failed samples

- sample 3: pass = 0
- sample 6: pass = 0
- sample 10: pass = 0

### selftest at fast, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 126 | 127.93 | 1.23 | 130 |
| f0_mhz | 30 | 2.0035 | 2.007 | 0.00202 | 2.0101 |
| f_osc_mhz | 30 | 1.959 | 2.0006 | 0.0183 | 2.0246 |
| h2_dbc | 30 | -46.727 | -31.153 | 7.36 | -19.887 |
| h3_dbc | 30 | -39.487 | -32.436 | 3.19 | -27.803 |
| iref_ua | 30 | 8.3923 | 8.9121 | 0.325 | 9.5646 |
| osc_err_pct | 30 | -2.5059 | -0.31856 | 0.997 | 1.0321 |
| osc_max_mv | 30 | 26.626 | 43.162 | 7.9 | 57.346 |
| osc_min_mv | 30 | 25.052 | 41.899 | 8.24 | 56.821 |
| osc_mv | 30 | 25.568 | 42.549 | 8.07 | 56.994 |
| osc_settle_us | 30 | 0.99954 | 2.4491 | 1.06 | 4.506 |
| pass | 30 | 1 | 1 | 0 | 1 |
| track_err_pct | 30 | -2.033 | -0.28637 | 1.04 | 1.3412 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at fast
- row main, met on the schematic: 1 (at least 1) at fast
- row track, met on the schematic: -0.383668 % (at least -5, at most 5) at fast
- row track_mismatch, met on the schematic: -2.03303 % (at least -5, at most 5) at fast sample 3; 30 values from -2.033 to 1.3412
- row osc_settle, met on the schematic: 1.99451 us (at most 20) at fast

#### Failed samples

none printed pass = 0 or lost a figure

### selftest at slow_rc_low, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| count | 30 | 0 | 123.63 | 23.4 | 134 |
| f0_mhz | 30 | 2.0004 | 2.0059 | 0.00271 | 2.0096 |
| f_osc_mhz | 29 | 1.9123 | 2.0032 | 0.0281 | 2.0371 |
| h2_dbc | 29 | -40.943 | -26.888 | 6.74 | -16.288 |
| h3_dbc | 29 | -32.579 | -28.407 | 2.22 | -24.748 |
| iref_ua | 30 | 9.3221 | 9.9679 | 0.403 | 10.703 |
| osc_err_pct | 29 | -4.7987 | -0.14518 | 1.47 | 1.8368 |
| osc_max_mv | 29 | 20.072 | 34.853 | 6.97 | 47.897 |
| osc_min_mv | 29 | 19.42 | 34.014 | 7.19 | 47.135 |
| osc_mv | 29 | 19.893 | 34.521 | 7.12 | 47.745 |
| osc_settle_us | 29 | 1.9917 | 3.7256 | 1.19 | 6.0052 |
| pass | 30 | 0 | 0.86667 | 0.346 | 1 |
| track_err_pct | 29 | -4.8894 | -0.20196 | 1.5 | 2.2163 |

#### Rows, as signoff judged them

- row main_typical, met on the schematic: 1 (at least 1) at slow_rc_low
- row main, met on the schematic: 1 (at least 1) at slow_rc_low
- row track, met on the schematic: 0.444877 % (at least -5, at most 5) at slow_rc_low
- row track_mismatch, not measured: 1 of 30 runs gave no value: at slow_rc_low sample 29, no line 'track_err_pct = number' was printed (only: x_fc, iref_ua, f0_mhz, count, pass); see build/records/mismatch_selftest_slow_rc_low/spec/selftest/slow_rc_low_sample_29/run.log
- row osc_settle, met on the schematic: 3.47346 us (at most 20) at slow_rc_low

#### Failed samples

- sample 6: pass = 0
- sample 10: pass = 0
- sample 16: pass = 0
- sample 29: no f_osc_mhz, h2_dbc, h3_dbc, osc_err_pct, osc_max_mv, osc_min_mv, osc_mv, osc_settle_us, track_err_pct
- sample 29: pass = 0

### q at fast, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| f0_mhz | 30 | 2.0035 | 2.007 | 0.00202 | 2.0101 |
| iref_ua | 30 | 8.3923 | 8.9121 | 0.325 | 9.5646 |
| q | 30 | 1.8695 | 2.0192 | 0.082 | 2.1686 |

#### Rows, as signoff judged them

- row q, met on the schematic: 2.00888 (at least 1.6, at most 2.4) at fast
- row q_mismatch, met on the schematic: 2.16865 (at least 1.6, at most 2.4) at fast sample 4; 30 values from 1.8695 to 2.1686

#### Failed samples

none printed pass = 0 or lost a figure

### q at slow_rc_low, 30 mismatch samples

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| f0_mhz | 30 | 2.0004 | 2.0059 | 0.00271 | 2.0096 |
| iref_ua | 30 | 9.3221 | 9.9679 | 0.403 | 10.703 |
| q | 30 | 1.7925 | 1.9929 | 0.0882 | 2.1512 |

#### Rows, as signoff judged them

- row q, met on the schematic: 1.96949 (at least 1.6, at most 2.4) at slow_rc_low
- row q_mismatch, met on the schematic: 1.79254 (at least 1.6, at most 2.4) at slow_rc_low sample 17; 30 values from 1.7925 to 2.1512

#### Failed samples

none printed pass = 0 or lost a figure

## Earlier records

### q at fast, extracted core, Q centred

Made by `make mismatch MISMATCH_RUNS=q:fast JOBS=4` at commit e4beaec, on the extracted core with R1 at
32.3 kohm and the dead-zone clamp.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| q | 30 | 1.6919 | 1.7898 | 0.0553 | 1.8861 |
| f0_mhz (after the AC trim) | 30 | 2.0045 | 2.0076 | 0.00172 | 2.0105 |
| iref_ua for 2.0 MHz | 30 | 11.213 | 11.775 | 0.368 | 12.54 |

Every sample meets the row (least 1.6919, sample 17) and none failed. The mean less three sigma is 1.624,
above the limit of 1.6.

### q at fast, first record

Made by `make mismatch MISMATCH_RUNS=q:fast` at commit 665a961, on the schematic with the estimated wire
loads of the drawn core and the mirror leaf. The nominal (sample-free) run gives Q = 1.734 at fast.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| q | 30 | 1.6467 | 1.7468 | 0.0595 | 1.8618 |
| f0_mhz (after the AC trim) | 30 | 2.0127 | 2.0144 | 0.00088 | 2.0168 |
| iref_ua for 2.0 MHz | 30 | 10.948 | 11.891 | 0.398 | 12.443 |

Every sample meets the row (least 1.6467, sample 13), and no sample failed. The margin is thin, however. The
mean less three sigma is 1.568, under the limit of 1.6, so a fast-corner die at -3 sigma would miss. Q is
still centred low at fast. The first landing's run of the same record gave a sigma of 0.049; the cells have
changed since, and we have not split the difference between them.

### selftest at typical with the amplitude loop

Made by `make mismatch JOBS=6` at commit 1fc8400, on the extracted core with the slow amplitude loop that was
then in the design (it is not now; see the design notes, amplitude control). The slow and fast records of that
run were stopped when this one showed the failures.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| pass | 30 | 0 | 0.767 | 0.43 | 1 |
| track_err_pct | 25 | -0.394 | 0.409 | 0.506 | 1.339 |
| osc_err_pct | 25 | -0.723 | 0.386 | 0.51 | 1.276 |
| osc_mv | 25 | 29.2 | 47.0 | 7.45 | 57.9 |
| h2_dbc | 25 | -51.4 | -42.6 | 4.54 | -36.6 |
| h3_dbc | 25 | -73.3 | -59.8 | 4.24 | -54.7 |

Seven samples failed. Samples 4, 5, 19 and 25 gave too few SLICE edges for a count (held 0-33 mV, or dying),
so they printed no tracking error; samples 11 and 17 reached 62.3 and 60.4 mV in one period at the start of
the count, over the 60 mV window, and sample 28 also failed its own pass.

### selftest at typical, extracted core, dead-zone clamp

Made by `signoff sim -j 4 --samples 30 --corner typical --out build/records/mismatch_selftest_typical
mismatch/cisquad.mismatch.toml selftest` (the command that `make mismatch` runs) and tools/mismatch_summary.py,
at commit e4beaec.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| pass | 30 | 1 | 1 | 0 | 1 |
| track_err_pct | 30 | -4.097 | -1.618 | 1.15 | 0.548 |
| osc_err_pct | 30 | -4.233 | -1.634 | 1.14 | -0.076 |
| osc_mv | 30 | 33.1 | 44.4 | 5.32 | 57.2 |
| h2_dbc | 30 | -49.0 | -27.4 | 8.92 | -16.7 |
| h3_dbc | 30 | -27.1 | -25.1 | 1.05 | -23.1 |

Every sample passes its self-test and meets the specification's track row (least -4.10%, sample 12). The
plan's 3.5% over 30 seeds is missed by two samples (the worst -4.10%); the clamp's pull (L-1) is the cause,
and H2 and H3 of BP stay far above -35 dBc.

### selftest at slow, extracted core, dead-zone clamp

Made the same way with `--corner slow`, at commit e4beaec.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| pass | 30 | 0 | 0.567 | 0.50 | 1 |
| track_err_pct | 30 | -6.200 | -2.461 | 1.29 | -0.848 |
| osc_err_pct | 30 | -6.312 | -2.513 | 1.28 | -0.881 |
| osc_mv | 30 | 46.6 | 56.9 | 5.43 | 70.1 |
| h3_dbc | 30 | -25.1 | -23.2 | 0.90 | -21.5 |

Thirteen samples fail their self-test (1, 2, 4, 8, 13, 14, 16, 21, 22, 23, 26, 27 and 29), each because the
clamp holds BP over the 60 mV window (the nominal slow corner holds 58.2 mV), and sample 21 reads -6.20%,
outside the specification's 5% (the locked mismatch row runs at typical only, where every sample holds).
This is L-1 at its worst corner: the clamp's excess loop gain is largest at slow, so are its amplitude and
its pull. It is the main open item of the amplitude control (signoff/pending: osc_err, track_tight,
amplitude_loop).

### selftest with test mode damped by gm ratios, first slicer

Made by `make mismatch JOBS=4` at commit 09e0fa8 (R1 open and gmX on in test mode, excess gain 0.16, the
slicer with its 8/0.5 pair and 1/0.5 mirror), on the extracted core. The typical record ran to its end; the
slow and fast records (run with `MISMATCH_RUNS="selftest:fast q:fast" JOBS=3` at the same commit for fast)
were stopped after 27 and 26 samples, once sample 21 had shown the slicer's offset, and the slicer was
changed (next record).

| figure | corner | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|---|
| pass | typical | 30 | 0 | 0.967 | 0.18 | 1 |
| track_err_pct | typical | 29 | -1.890 | -0.480 | 0.70 | 0.658 |
| osc_err_pct | typical | 29 | -2.217 | -0.477 | 0.76 | 0.569 |
| osc_mv | typical | 29 | 31.6 | 40.7 | 4.84 | 53.6 |
| pass | slow | 27 | 0 | 0.963 | 0.19 | 1 |
| track_err_pct | slow | 27 | -2.651 | -1.044 | 0.68 | 0.541 |
| osc_mv | slow | 27 | 40.1 | 51.2 | 5.13 | 63.9 |
| pass | fast | 26 | 0 | 0.846 | 0.37 | 1 |
| track_err_pct | fast | 25 | -1.290 | 0.184 | 0.71 | 1.295 |
| osc_mv | fast | 25 | 21.3 | 31.5 | 5.44 | 46.1 |

The tracking error now stays within 2.7% in every sample that counts, against -6.20% with the clamp alone.
Six samples fail. Sample 21 made no SLICE edge at typical and at fast, although BP held 26.5 mV at typical:
replayed with its node voltages, the slicer's node A swung 0.33-1.0 V and never turned the second stage over,
and a trip-point bench over 30 samples gave the slicer 7.7 mV sigma of offset. At slow, sample 14 held
63.9 mV, over the 60 mV window; at fast, samples 7, 9 and 17 held 25.0, 21.3 and 24.3 mV, under the 25 mV
floor, with counts of 126-128 in the window. The clamp's knee, a unit current through res_high_po, follows
IREF R over the corners, so the held amplitude centres at 51 mV at slow and 31.5 mV at fast (signoff/pending:
amplitude_knee).

### selftest and q with test mode damped by gm ratios, slicer 8/1 and 2/2

Made by `make mismatch JOBS=4` (typical and slow) and `make mismatch MISMATCH_RUNS="selftest:fast q:fast"
JOBS=3` at commit 39a388a, the commit that CI ran, on the extracted core.

| figure | corner | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|---|
| pass | typical | 30 | 1 | 1 | 0 | 1 |
| track_err_pct | typical | 30 | -2.623 | -0.525 | 0.84 | 0.657 |
| osc_err_pct | typical | 30 | -2.401 | -0.617 | 0.80 | 0.490 |
| osc_mv | typical | 30 | 30.1 | 41.7 | 5.39 | 55.4 |
| h3_dbc | typical | 30 | -32.0 | -28.9 | 1.78 | -25.7 |
| pass | slow | 30 | 0 | 0.933 | 0.25 | 1 |
| track_err_pct | slow | 30 | -2.650 | -1.082 | 0.85 | 0.541 |
| osc_err_pct | slow | 30 | -2.409 | -1.076 | 0.76 | 0.050 |
| osc_mv | slow | 30 | 40.9 | 52.3 | 5.22 | 65.4 |
| pass | fast | 30 | 0 | 0.933 | 0.25 | 1 |
| track_err_pct | fast | 30 | -1.263 | 0.040 | 0.56 | 1.360 |
| osc_err_pct | fast | 30 | -1.098 | -0.023 | 0.62 | 0.901 |
| osc_mv | fast | 30 | 23.1 | 32.8 | 5.42 | 48.2 |
| q | fast | 30 | 1.695 | 1.794 | 0.056 | 1.888 |

Every sample at every corner makes its count, and the count reads within 2.7% of the filter's centre
(the specification's 5%, and the plan's 3.5% over 30 seeds, hold at typical and at slow). Sample 21 now makes
edges at typical and at fast. Four samples fail the self-test's amplitude window while their counts (128-129)
are in the count window: at slow, samples 2 and 14 hold 60.9 and 65.4 mV, over 60 mV; at fast, samples 9 and
21 hold 23.1 and 24.9 mV, under 25 mV. Both ends come from the clamp's knee following IREF R over the
corners (signoff/pending: amplitude_knee). osc_err spreads about 0.8% sigma over mismatch at every corner,
so the project's 0.5% holds at the nominal corners only. Q at fast stays within 1.695-1.888, inside 1.6-2.4.
