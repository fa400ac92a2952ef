# Design review: status of each case

Every figure below is from `.ci/run` on a clean clone of commit 39a388a (the whole circuit on the extracted
vdga_core, other blocks on their schematics with estimated wire loads), unless a record or a block bench is
named. Block benches were run with `signoff sim signoff/cisquad.toml BENCH --corner CORNER`. The cases
themselves are in "Design review of the plan".

| case | answered by | figure now |
|---|---|---|
| DR-1 headroom | `make headroom` on the schematic (the own rows headroom_cold and headroom_top cannot probe the extracted core, see signoff/pending) | least VDS - VDSAT 106 mV at slow (IREF 10 uA), 96 mV at fast with 32 uA. At 32 uA with 1.62 V the mirror leaf's xpcqxp leaves saturation (crossings, pending) |
| DR-2 ratios by unit count | `ratios` bench, stretch rows gmq_ratio*, beta* | gmQ/gmA 0.293-0.301 and beta 0.797-0.806 over the corners and both span ends |
| DR-3 amplitude held | `selftest` osc_mv | 43.6 mV typical, 54.0 mV slow, 35.2 mV fast; 32.9-50.8 mV over the 10 seeds at typical; the 30-sample records in "Mismatch records" |
| DR-4 gate R_on | `switch` rows, and `tg_ron` on the drawn core alone | 1.27 kohm at slow, both gates, schematic and extracted |
| DR-5 false pass | planted fault `beta_low` against main_typical; counter timeout in `logic_cases` and `logic_bench` | caught: pass = 0 with the test-mode excess gain about -0.2; `logic_bench` (seed 1729) met 71 timeouts, 35 of them with SLICE stuck, with no failure |
| DR-6 power-down | `pd` row; `logic_cases`; `logic_bench` | 0.025 uA at fast: 0.0052 uA analog and 0.0198 uA for the counter's kit cells as transistors; the Liberty's estimate of the counter, 1.06 uA with its clock pin, is printed beside it (datasheet, power-down); outputs cleared in all 376 stretches of TE low or PD high in `logic_bench` |
| DR-7 tracking budget | `selftest` track_err_pct | -0.30% typical, -1.07% slow, -0.41% fast; -2.62% to +0.60% over the 10 seeds at typical |
| DR-8 settling from power-down | `settle` row; own row settle_te_high | 1.50 us at every corner; 16.1 us at slow with TE already high at release, against 20 us |
| R2-1 counter restart | own row counter_cases (Icarus); `logic_bench` | 0 failures; `logic_bench`: 30 counts cut short by TE low and 39 by PD high, every following count as the reference model predicts |
| R2-2 clock switching in power-down | RTL: CLK first meets an and2b_1 that PD holds static | its switching is inside the pd figure's counter current (0.0198 uA, transistors); Liberty estimate 0.055 uA |
| L-1 amplitude clamp pulls the count | damping leaf (R1 open, gmX on in test mode); own rows osc_err, track_tight, track_mismatch_tight, loop_excess, osc_h2, osc_h3 | osc_err -0.36% typical, -0.85% slow, +0.09% fast (slow missed, pending); track within 1.07%; excess gain 0.16 at every corner, 0.091 at least over 10 seeds; H3 -27.4 dBc at slow (stretch, missed) |
| L-2 Q centred | `q` row; `make mismatch` q at fast | Q 2.00 at typical, 1.79 to 2.17 over the corners; 30 seeds at fast in "Mismatch records" |
| L-3 tuning law | `tune` rows; the model bench's gm law | 0.81 MHz at 3.2 uA (fast, -20 C), 2.58 MHz at 32 uA (slow, 85 C); gm ~ IREF^0.77-0.80 |
| L-4 drawn core | signoff/vdga_core.toml | SIGNOFF PASS: DRC clean in both decks, LVS 116 devices; 215.9 x 74.4 um |
| L-5 wire loads | estimated loads between leaves and in the mirror, slicer and limiter; extraction in the core | q and selftest above are on the extracted core |
| L-6 plan budgets | `vcm_loop` zout_ohm_2mhz; the counter's flow (`logic_flow`) | 142 ohm at slow against 150 ohm; 34 flip-flops and one clock-gating cell in the routed counter |
| R3-1 to R3-6 amplitude loop | the loop's benches while it was in the design | see design notes, amplitude control: the loop is not in the design |
| R4-1 to R4-7 damping by gm ratios | `loop_gain` (own row loop_excess), `selftest`, `settle_te`, `make mismatch` with selftest at fast | excess 0.16 at every corner; fast holds 35.2 mV; settle_te_high 16.1 us at slow; the fast floor and slow ceiling over mismatch stay open (amplitude_knee) |

Budget notes from the block benches:

- BP offset over 30 seeds at typical: sigma 7.6 mV (`core_offset`, run with a 30-sample row in a
  configuration that is not committed, on the first landing). The slicer and limiter follow BP's own mean (REF).
- IREF for 2.0 MHz: 14.1 uA at typical (q bench, extracted core), about 17.3 uA at slow and 11.7 uA at fast
  (selftest iref_ua).
