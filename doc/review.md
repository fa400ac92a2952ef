# Design review: status of each case

Every figure below is from `.ci/run` on a clean clone of commit abd0f43 (the whole circuit on the extracted
vdga_core, other blocks on their schematics with estimated wire loads), unless a record or a block bench is
named; the one later design commit, 45c6f93, changes only the amplitude loop's enable and settle_te_high. Block benches were run with `signoff sim signoff/cisquad.toml BENCH --corner CORNER`. The cases
themselves are in "Design review of the plan".

| case | answered by | figure now |
|---|---|---|
| DR-1 headroom | `make headroom` on the schematic (the own rows headroom_cold and headroom_top cannot probe the extracted core, see signoff/pending); headroom_mirror_top on the extracted core | least VDS - VDSAT 53.2 mV at slow (2.0 MHz trim), 45.5 mV at slow, 85 C (2.5 MHz trim), test mode with gmX's tails over the loop's largest hold current; mirror leaf 59.9 mV |
| DR-2 ratios by unit count | `ratios` bench, stretch rows gmq_ratio*, beta* | gmQ/gmA 0.457-0.487 and beta 0.795-0.799 over the corners and both span ends |
| DR-3 amplitude held | `selftest` osc_mv; own rows osc_held_min, osc_held_max and their span rows | 39.2 mV at slow to 50.0 mV at fast over the count; 36.5-52.6 mV at the span's ends; over 60 samples at typical 27-63 mV ("Mismatch records", pending) |
| DR-4 gate R_on | `switch` rows, and `tg_ron` on the drawn core alone | 1.28 kohm at slow, both gates, schematic and extracted |
| DR-5 false pass | planted fault `beta_low` against main_typical; counter timeout in `logic_cases` and `logic_bench` | caught: pass = 0 with the test-mode excess gain about -0.2 |
| DR-6 power-down | `pd` row; `logic_cases`; `logic_bench` | 0.026 uA at fast |
| DR-7 tracking budget | `selftest` track_err_pct | -0.56% at fast at worst; -1.27% to +1.26% over the 10 seeds at typical; -1.39% to +1.38% over 60 samples at typical |
| DR-8 settling from power-down | `settle` row; own row settle_te_high | 2.00 us at worst; 9.5 us at fast with TE already high at release (signoff sim at 45c6f93), against 20 us |
| R2-1 counter restart | own row counter_cases (Icarus); `logic_bench` | 0 failures |
| R2-2 clock switching in power-down | RTL: CLK first meets an and2b_1 that PD holds static | inside the pd figure |
| L-1 amplitude clamp pulls the count | the amplitude loop (N-1); own rows osc_err, track_tight, track_mismatch_tight, osc_h2, osc_h3 | osc_err -0.30% to +0.19% over the corners; H2 -47.4 dBc at worst |
| L-2 Q centred | `q` row; `make mismatch` q at fast and slow_rc_low | Q 2.01-2.09 over the corners; 1.79-2.17 over 30 seeds at fast and at slow_rc_low |
| L-3 tuning law | `tune` rows; the model bench's gm law | 1.007 MHz at 3.2 uA (fast, -20 C), 3.28 MHz at 32 uA (slow, 85 C) |
| L-4 drawn core | signoff/vdga_core.toml; layout/implants.py in `make test` | SIGNOFF PASS: DRC clean in both decks, LVS match; 215.9 x 74.4 um; implant enclosure (psd.5a) 0 markers, CI at 6012923 |
| L-5 wire loads | estimated loads between leaves and in the mirror, slicer, limiter and kref; extraction in the core | q and selftest above are on the extracted core |
| L-6 plan budgets | `vcm_loop` zout_ohm_2mhz; the counter's flow (`logic_flow`) | 85 ohm at typical; 34 flip-flops in the routed counter |
| R3-1 to R3-6 amplitude loop | the first loop's benches while it was in the design | that loop is replaced by leaf agc (N-1, T-1 to T-5) |
| R4-1 to R4-7 damping by gm ratios | `loop_gain` (own rows loop_excess, loop_ceiling), `selftest`, `settle_te` | excess at the loop's start 0.151 at least, at its ceiling -0.148 at most, over 10 seeds |
| M-1 tuning top | own rows headroom_cold, headroom_top, headroom_mirror_top, q_span_low, q_span_high, thd_top; `make crossings` | headroom as DR-1; Q 1.82-2.19 at the 1.5 and 2.5 MHz trims at -20 and 85 C; THD -40.6 dBc at the 2.5 MHz trim at slow, -20 C |
| M-2 headroom stand-in | `make headroom` in `.ci/run`, one bench a row | both runs gate CI |
| M-3 Q at the slow crossing with R and C low | `make mismatch` q at slow_rc_low | 1.79-2.15 over 30 samples, sigma 0.088: mean less three sigma 1.73 |
| M-4 knee follows IREF R | the loop's reference from I_K and a quarter bias unit; own rows osc_held_* | held 36.5-52.6 mV over the corners and both span ends |
| M-5 two commands on a fresh machine | `.ci/run` on a clean clone with an empty HOME, which calls `make test` and `make demo` | both pass |
| M-6 Liberty reader | liberty-parser | tests/test_liberty.py: 118 tests pass with the known answers |
| C-3 Q at the span's ends | own rows q_span_low, q_span_high | as M-1 |
| C-4 slicer hysteresis | own row slicer_hyst (bench slicer_trip) | 11.80-15.95 mV at IREF 6 and 22 uA at the corners; 11.72-16.05 mV at the crossings |
| R5-1 to R5-5 the reference and the limiter | kref_loop (own rows kref_pm, kref_start); the limiter is replaced by the loop | phase margin 60.3 deg at least, I_K settled 1.87 us after PD falls at worst |
| N-1 clamp's harmonics pull the count | leaf agc; own rows osc_h2, osc_h3, osc_err; `make mismatch` with the harmonic fit | H2 -47.4 dBc, H3 -58.7 dBc at worst; osc_err -0.30% to +0.19%; over 60 samples at typical -1.16% to +1.10% with no fit to the harmonics (R^2 0.07) |
| N-2 held amplitude small against its offsets | own rows osc_held_*; `make mismatch` | 39.2-50.0 mV over the corners; 27-63 mV over 60 samples at typical, 13 with pass = 0 (pending, amplitude_mismatch; the hold under 60-90 mV, pending, held_amplitude_plan) |
| N-3 the span's ends | selftest at the 1.5 and 2.5 MHz trims | +0.11% to +1.15% and -0.39% to -0.98% (pending, osc_err_span) |
| T-1 start excess taken back before the count | fast path into VAGC; integrator floor and ceiling; own rows osc_held_*, agc_pm | envelope over the count within 39.2-52.6 mV at every corner and span end; phase margin 46.5 deg at least (agc_step) |
| T-2 gmX at hold | gmX's test-mode copy 3.3:4; own rows loop_excess, loop_ceiling; `make headroom` | start 0.151 and ceiling -0.148 at worst over 10 seeds; headroom 45.5 mV over the largest hold current |
| T-3 VAGC and the filter's Q | VAGC to VBN outside test mode; own row q_after_te | Q 1.99-2.09 after a TE cycle, within 0.25% of Q before it |
| T-4 hold from the units' large-signal gm | core_df | gm -0.34%, +0.15%, -0.90% at 60 mV (typical, slow, fast), so the hold is near 45 mV |
| T-5 lead capacitor against the linear oscillation | lead capacitor 4.1 pF; own row osc_err | as N-1 |
| R6-1 to R6-5 the loop's first cuts | own rows osc_err, osc_held_*, loop_ceiling; design notes | as N-1, N-2 and T-2 |

Budget notes from the block benches:

- BP offset over 30 seeds at typical: sigma 7.6 mV (`core_offset`, run with a 30-sample row in a
  configuration that is not committed, on the first landing). The slicer and limiter follow BP's own mean (REF).
- IREF for 2.0 MHz: 10.65 uA at typical, 13.25 uA at slow and 8.82 uA at fast (selftest iref_ua, extracted
  core).
