# Corner crossings

The locked corners pair slow transistors with 1.62 V, -20 C and high R and C, and fast transistors with
1.98 V, 85 C and low R and C. The specification's ranges also allow the crossings below, so each block's
benches and the whole circuit's were run at each of them, outside CI, with the drawn core extracted and the
other blocks on their schematics with estimated wire loads.

| crossing | process | VDDA | temperature | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.98 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_rc_low | ss | 1.62 V | -20 C | low |
| fast_rc_high | ff | 1.98 V | 85 C | high |
| slow_hot_rc_high | ss | 1.62 V | 85 C | high |
| slow_hot_rc_low | ss | 1.62 V | 85 C | low |
| typical_cold_high | tt | 1.98 V | -20 C | typical |

The locked slow corner is already slow and cold at 1.62 V, so slow_cold takes the top of the supply range.
slow_hot_rc_high and slow_hot_rc_low are the crossings where the tuning top needs the most IREF.

## The run at commit 2cdb7ea, the amplitude loop

```
make crossings JOBS=8
```

On a clean clone of commit 2cdb7ea: the test mode held by the amplitude loop (leaf agc), the drawn core
extracted in the whole-circuit benches and the other blocks on their schematics (signoff labels the rows "on
the schematic", label_extracted). The spec group ends `FAIL`: 23 of its 26 rows pass at all seven crossings,
in 661 s on 8 cores. The self-test passes at every crossing and at both trims of the tuning range (main,
main_span); settle_te_high is 6.4-11.5 us. The misses (signoff/pending):

- osc_err, the oscillation against the AC centre within 0.5%: +1.10% at slow_cold, +0.78% at
  typical_cold_high and +0.55% at slow_rc_low; the cold crossings at 1.98 V and at 1.62 V with R and C low
  read high, the hot ones meet it (-0.38 to +0.02%). The dead-zone clamp's design met it at every crossing
  (+0.46% at most, commit 0ad2ebc).
- osc_held_max_span, the held amplitude over the count at the tuning range's ends within 55 mV: 57.4 mV at
  slow_cold and 57.3 mV at fast_rc_high, 55.3 mV at typical_cold_high, all at the 2.5 MHz trim (the hold
  follows VDDA at 1.98 V).
- headroom_mirror_top at slow_cold: -545.6 mV, against 63.0 mV there with the clamp's design and 53.5-86.9 mV
  at the other crossings; the run notes an operating point that converged only by ngspice's transient
  fallback, so the figure may be a node left unsettled rather than a device out of saturation. It was not
  looked into further here.

The block benches that no row uses and the core's headroom on the schematic ran after it (make crossings'
later steps); their figures are not tabled here. Every row and figure of the spec run, from
build/records/crossings/spec/values.csv (rows whose bench runs at one IREF trim or temperature name it):

| row | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | slow_hot_rc_high | slow_hot_rc_low | typical_cold_high |
|---|---|---|---|---|---|---|---|
| vcm_stable | 61.89 | 62.9 | 54.53 | 80.33 | 71.1 | 55.89 | 63.46 |
| switch_ron_in | 0.4517 | 0.4912 | 1.276 | 0.2556 | 0.8182 | 0.8182 | 0.3133 |
| switch_ron_w | 0.4517 | 0.4912 | 1.276 | 0.2556 | 0.8182 | 0.8182 | 0.3133 |
| headroom_mirror_top | -545.6 | 86.85 | 53.51 | 83.1 | 86.9 | 77.74 | 67.48 |
| gmq_ratio | 0.4651 | 0.4665 | 0.4681 | 0.464 | 0.4618 | 0.462 | 0.4681 |
| gmq_ratio_low | 0.4843 | 0.4791 | 0.4887 | 0.4761 | 0.4688 | 0.4688 | 0.4919 |
| gmq_ratio_high | 0.4561 | 0.4576 | 0.4596 | 0.4558 | 0.4565 | 0.4567 | 0.4564 |
| beta | 0.7974 | 0.7971 | 0.7966 | 0.7976 | 0.7971 | 0.7969 | 0.7977 |
| beta_low | 0.7964 | 0.7962 | 0.7952 | 0.7969 | 0.796 | 0.7959 | 0.7967 |
| beta_high | 0.798 | 0.796 | 0.7979 | 0.7977 | 0.7974 | 0.7969 | 0.7981 |
| slicer_hyst (iref=6u) | 15.94 | 12.92 | 12.72 | 16.05 | 12.92 | 12.83 | 15.91 |
| slicer_hyst (iref=22u) | 15.55 | 12.19 | 11.84 | 15.63 | 11.75 | 11.72 | 15.59 |
| kref_pm (iref=5u) | 81.67 | 79.7 | 81.7 | 79.45 | 81.64 | 82.17 | 80.46 |
| kref_pm (iref=22u) | 64.73 | 58.26 | 65.46 | 56.56 | 62.59 | 65.65 | 61.89 |
| q | 2.065 | 1.979 | 1.951 | 2.099 | 2.108 | 1.99 | 2.014 |
| q_span_low (ftrim=1.5meg) | 1.959 | 1.855 | 1.814 | 2.003 | 2.005 | 1.86 | 1.892 |
| q_span_high (ftrim=2.5meg) | 2.14 | 2.066 | 2.052 | 2.166 | 2.185 | 2.085 | 2.102 |
| tune_low (temp=-20) | 0.6258 | 0.9269 | 0.7401 | 0.7797 | 0.5968 | 0.7401 | 0.7793 |
| tune_low (temp=85) | 0.5515 | 0.8072 | 0.6563 | 0.6748 | 0.5299 | 0.6563 | 0.6806 |
| tune_high (temp=-20) | 3.809 | 5.319 | 4.553 | 4.511 | 3.595 | 4.553 | 4.642 |
| tune_high (temp=85) | 3.263 | 4.614 | 3.996 | 3.828 | 3.182 | 3.996 | 3.958 |
| tune_span | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| filter_stable | 0.002639 | 0.001989 | 0.00189 | 0.002788 | 0.002834 | 0.002099 | 0.002267 |
| settle | 2.001 | 2 | 2 | 2 | 1.5 | 1.501 | 2 |
| thd | -49.51 |  | -47.6 |  |  |  |  |
| thd_top (ftrim=2.5meg) | -47.84 |  | -46.68 |  | -43.67 | -45.28 |  |
| main | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main_span (ftrim=1.5meg) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main_span (ftrim=2.5meg) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| osc_held_min | 48.92 | 35.11 | 36.33 | 49.07 | 40.99 | 37.13 | 47.4 |
| osc_held_max | 54.75 | 39 | 39.95 | 53.4 | 46.96 | 42.72 | 52.02 |
| osc_held_min_span (ftrim=1.5meg) | 46.03 | 32.37 | 34.56 | 45.73 | 37.61 | 34.47 | 45.48 |
| osc_held_min_span (ftrim=2.5meg) | 52.28 | 37.39 | 37.89 | 52.91 | 44.61 | 39.35 | 49.81 |
| osc_held_max_span (ftrim=1.5meg) | 50.66 | 36.83 | 36.27 | 49.91 | 42.59 | 38.36 | 50 |
| osc_held_max_span (ftrim=2.5meg) | 57.36 | 41.61 | 43.07 | 57.32 | 50.43 | 46.24 | 55.27 |
| track | 1.369 | 0.1495 | 1.042 | -0.388 | -0.4628 | -0.5165 | 1.218 |
| osc_err | 1.098 | -0.2928 | 0.5537 | -0.3842 | -0.309 | 0.02061 | 0.7819 |
| track_tight | 1.369 | 0.1495 | 1.042 | -0.388 | -0.4628 | -0.5165 | 1.218 |
| settle_te_high | 6.412 | 11.46 | 9.878 | 6.492 | 7.474 | 7.945 | 9.386 |

## The run at commit 0ad2ebc

```
make crossings JOBS=3
```

It runs `signoff run -j 3 --only spec` on `crossings/cisquad.crossings.toml`, then `signoff sim` for the block
benches that no row uses (bias_copy, core_gm, slicer_delay, slicer_off), then headroom and headroom_top on the
schematic (their device probes name the core's devices, which extraction renumbers). The circuit is that of
commit 0ad2ebc (kref; the limiter's and slicer's thresholds from I_K; damping by gm ratio; C1 = C2 = 8 pF).
The verdict is `SIGNOFF PARTIAL` (only the spec group is run): all 26 rows pass at all 7 crossings, in
2109 s on 3 cores beside a mismatch record on 4.

Every row and figure of the run, from build/records/crossings/spec/values.csv (rows whose bench runs at one
IREF trim or temperature name it; q_span_low and q_span_high, main_span and the osc_held span rows are
trimmed for 1.5 and 2.5 MHz; osc_held_min and osc_held_max are the least and largest held BP amplitude over
the count, in mV; slicer_hyst is in mV at the IREF given; kref_pm in deg):

| row | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | slow_hot_rc_high | slow_hot_rc_low | typical_cold_high |
|---|---|---|---|---|---|---|---|
| vcm_stable | 61.89 | 62.9 | 54.53 | 80.33 | 71.1 | 55.89 | 63.46 |
| switch_ron_in | 0.4517 | 0.4912 | 1.276 | 0.2556 | 0.8182 | 0.8182 | 0.3133 |
| switch_ron_w | 0.4517 | 0.4912 | 1.276 | 0.2556 | 0.8182 | 0.8182 | 0.3133 |
| headroom_mirror_top | 63.02 | 98.53 | 52.15 | 111.6 | 84.87 | 76.58 | 73.67 |
| gmq_ratio | 0.4651 | 0.4665 | 0.4681 | 0.464 | 0.4618 | 0.462 | 0.4681 |
| gmq_ratio_low | 0.4843 | 0.4791 | 0.4887 | 0.4761 | 0.4688 | 0.4688 | 0.4919 |
| gmq_ratio_high | 0.4561 | 0.4576 | 0.4596 | 0.4558 | 0.4565 | 0.4567 | 0.4564 |
| beta | 0.7974 | 0.7971 | 0.7966 | 0.7976 | 0.7971 | 0.7969 | 0.7977 |
| beta_low | 0.7964 | 0.7962 | 0.7952 | 0.7969 | 0.796 | 0.7959 | 0.7967 |
| beta_high | 0.798 | 0.796 | 0.7979 | 0.7977 | 0.7974 | 0.7969 | 0.7981 |
| slicer_hyst (iref=6u) | 15.94 | 12.92 | 12.72 | 16.05 | 12.92 | 12.83 | 15.91 |
| slicer_hyst (iref=22u) | 15.55 | 12.19 | 11.84 | 15.63 | 11.75 | 11.72 | 15.59 |
| kref_pm (iref=5u) | 81.67 | 79.7 | 81.7 | 79.45 | 81.64 | 82.17 | 80.46 |
| kref_pm (iref=22u) | 64.73 | 58.26 | 65.46 | 56.56 | 62.59 | 65.65 | 61.89 |
| q | 2.077 | 2.001 | 1.969 | 2.113 | 2.119 | 2.011 | 2.03 |
| q_span_low (ftrim=1.5meg) | 1.978 | 1.886 | 1.842 | 2.024 | 2.026 | 1.891 | 1.915 |
| q_span_high (ftrim=2.5meg) | 2.148 | 2.081 | 2.062 | 2.175 | 2.189 | 2.097 | 2.112 |
| tune_low (temp=-20) | 0.6463 | 0.9643 | 0.7718 | 0.8042 | 0.6171 | 0.7718 | 0.807 |
| tune_low (temp=85) | 0.5692 | 0.8382 | 0.6841 | 0.6947 | 0.5475 | 0.6841 | 0.7041 |
| tune_high (temp=-20) | 3.929 | 5.532 | 4.737 | 4.655 | 3.706 | 4.737 | 4.805 |
| tune_high (temp=85) | 3.365 | 4.799 | 4.16 | 3.947 | 3.285 | 4.16 | 4.094 |
| tune_span | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| filter_stable | 0.002867 | 0.002238 | 0.002113 | 0.003033 | 0.003072 | 0.002358 | 0.002492 |
| settle | 2.001 | 1.5 | 1.5 | 2 | 1.5 | 1.501 | 2 |
| thd | -54.94 |  | -49.21 |  |  |  |  |
| thd_top (ftrim=2.5meg) | -52.05 |  | -46.87 |  | -45.07 | -48.78 |  |
| main | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main_span (ftrim=1.5meg) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| main_span (ftrim=2.5meg) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| osc_held_min | 43.34 | 39.48 | 36.33 | 49.45 | 39.39 | 37.58 | 42.6 |
| osc_held_max | 45.19 | 39.66 | 37.15 | 49.7 | 40.24 | 37.92 | 44.23 |
| osc_held_min_span (ftrim=1.5meg) | 42.29 | 35.9 | 35.15 | 45.22 | 37.23 | 35.54 | 41.08 |
| osc_held_min_span (ftrim=2.5meg) | 44.74 | 42.42 | 37.43 | 53.21 | 41.24 | 39.08 | 43.81 |
| osc_held_max_span (ftrim=1.5meg) | 43.36 | 35.98 | 35.39 | 45.63 | 37.74 | 35.65 | 42.04 |
| osc_held_max_span (ftrim=2.5meg) | 46.85 | 42.71 | 38.6 | 53.38 | 42.45 | 39.81 | 45.77 |
| track | 0.7203 | 0.3387 | 0.4449 | 0.5409 | 0.4809 | 0.48 | -0.2067 |
| osc_err | 0.3748 | 0.04931 | 0.4216 | 0.06237 | 0.4204 | 0.4645 | 0.09009 |
| track_tight | 0.7203 | 0.3387 | 0.4449 | 0.5409 | 0.4809 | 0.48 | -0.2067 |
| settle_te_high | 17.83 | 11.45 | 9.408 | 16.45 | 15.86 | 10.42 | 15.89 |

THD runs only at the crossings with slow transistors. The least Q is 1.842 (slow_rc_low, 1.5 MHz trim) and
the greatest 2.189 (slow_hot_rc_high, 2.5 MHz trim); the held amplitude runs from 35.2 mV (slow_rc_low,
1.5 MHz trim) to 53.4 mV (fast_rc_high, 2.5 MHz trim), and every crossing passes its self-test at all three
trims.

Headroom on the schematic (least VDS - VDSAT in the core's units and the mirror leaf, filter and test mode):

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | slow_hot_rc_high | slow_hot_rc_low | typical_cold_high |
|---|---|---|---|---|---|---|---|
| headroom, 2.0 MHz trim (mV) | 58.6 | 93.4 | 48.0 | 105.5 | 74.8 | 69.2 | 70.0 |
| IREF for 2.0 MHz (uA) | 12.30 | 9.71 | 9.82 | 12.51 | 14.91 | 11.06 | 9.92 |
| headroom_top, 2.5 MHz trim (mV) | 62.6 | 99.6 | 51.7 | 105.6 | 52.6 | 75.1 | 74.1 |
| IREF for 2.5 MHz (uA) | 16.40 | 12.96 | 12.99 | 16.91 | 20.31 | 14.79 | 13.15 |

The least margin lies in xpmahp in test mode everywhere but at fast_rc_high (xpmadn, and at 2.5 MHz the NMOS
cascode xncaxp) and, at 2.5 MHz, at slow_hot_rc_high (the gmA unit's tail xua2.xta in filter mode).

Block benches without a row:

| figure | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high | slow_hot_rc_high | slow_hot_rc_low | typical_cold_high |
|---|---|---|---|---|---|---|---|
| bias_copy copy_err_pct | 0.28 | 0.38 | 0.28 | 0.38 | 0.24 | 0.24 | 0.35 |
| core_gm gm_a_us (10 uA) | 97.5 | 100.8 | 94.3 | 103.4 | 84.3 | 84.4 | 107.9 |
| core_gm phase_a_deg at 2 MHz | -1.15 | -1.38 | -1.29 | -1.39 | -1.47 | -1.39 | -1.13 |
| core_gm k (gm ~ IREF^k) | 0.814 | 0.788 | 0.823 | 0.783 | 0.807 | 0.808 | 0.806 |
| slicer_delay delay_25mv_ns | 99.2 | 84.1 | 77.0 | 108.2 | 83.0 | 80.6 | 99.2 |
| slicer_delay delay_60mv_ns | 51.9 | 46.6 | 42.1 | 57.3 | 45.9 | 44.3 | 52.0 |
| slicer_off i_on_ua | 14.9 | 14.9 | 14.6 | 15.3 | 14.2 | 14.8 | 15.2 |

The slicer is slower from 25 mV than before (77-108 ns against 39-63 ns) because its trip points are now
about 14 mV rather than 8 mV, so a 25 mV input crosses them with less overdrive; a fixed delay does not move
the count.

No row misses at any crossing. The cases that the earlier runs below left open are closed here:
headroom_top (xpcqxp out of saturation at 32 uA) and the fast_rc_high self-test (BP held at 60.1 mV, pass = 0).

# Earlier runs

## How the first runs were made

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
