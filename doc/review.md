# Design review: status of each case

Every figure below is from `.ci/run` on a clean clone of commit e4beaec (the whole circuit on the extracted
vdga_core, other blocks on their schematics with estimated wire loads), unless a record or a block bench is
named. Block benches were run with `signoff sim signoff/cisquad.toml BENCH --corner CORNER`. The cases
themselves are in "Design review of the plan".

| case | answered by | figure now |
|---|---|---|
| DR-1 headroom | `make headroom` on the schematic (the own rows headroom_cold and headroom_top cannot probe the extracted core, see signoff/pending) | least VDS - VDSAT 106 mV at slow (IREF 10 uA), 96 mV at fast with 32 uA. At 32 uA with 1.62 V the mirror leaf's xpcqxp leaves saturation (crossings, pending) |
| DR-2 ratios by unit count | `ratios` bench, stretch rows gmq_ratio*, beta* | gmQ/gmA 0.293-0.301 and beta 0.797-0.806 over the corners and both span ends |
| DR-3 amplitude held | `selftest` osc_mv | 46.0 mV typical, 58.2 mV slow, 35.7 mV fast (selftest at each corner, commit e4beaec); 34.9-52.7 mV over the 10 seeds |
| DR-4 gate R_on | `switch` rows, and `tg_ron` on the drawn core alone | 1.27 kohm at slow, both gates, schematic and extracted |
| DR-5 false pass | planted fault `beta_low` against main_typical; counter timeout in `logic_cases` and `logic_bench` | caught: pass = 0 with loop gain about 0.9; the timeout case passes; `logic_bench` (seed 1729) met 71 timeouts, 35 of them with SLICE stuck, with no failure |
| DR-6 power-down | `pd` row; `logic_cases` | 1.061 uA at fast (pd bench, `signoff sim` at fast): 0.005 uA analog, 1.001 uA counter leakage and 0.055 uA for its clock pin, both estimated from sky130_fd_sc_hd__ff_100C_1v95; missed and pending, because that Liberty leaks 27-430 times what the kit's cell SPICE gives; the counter as kit transistors draws 0.0198 uA there (`counter_pd`, fast); outputs cleared in all 376 stretches of TE low or PD high in `logic_bench` |
| DR-7 tracking budget | `selftest` track_err_pct | -1.07% typical, -1.84% slow, +0.37% fast; -2.67% to +0.55% over the 10 seeds at typical |
| DR-8 settling from power-down | `settle` row; own row settle_te_high | 1.50 us at every corner; 19.8 us at slow with TE already high at release, against 20 us |
| R2-1 counter restart | own row counter_cases (Icarus); `logic_bench` | 0 failures; `logic_bench`: 30 counts cut short by TE low and 39 by PD high, every following count as the reference model predicts |
| R2-2 clock switching in power-down | RTL: CLK first meets a gate that PD holds static | figure pending (pd_counter) |
| L-1 amplitude clamp pulls the count | own rows osc_err, track_tight, track_mismatch_tight, osc_h2, osc_h3 | open: osc_err -1.94% and track -1.84% at slow, H3 -22.6 dBc; track_mismatch_tight met (-2.67%). The amplitude loop that met osc_err within 0.31% is not in the design (design notes) |
| L-2 Q centred | `q` row; `make mismatch` q at fast | Q 1.99 at typical (q bench), 1.79 to 2.17 over the corners; 1.692-1.886 over 30 seeds at fast (sigma 0.055) |
| L-3 tuning law | `tune` rows; `model` bench (gm of each group at 3.2 uA, the operating point and 32 uA) | 0.81 MHz at 3.2 uA (fast, -20 C), 2.57 MHz at 32 uA (slow, 85 C); gmA ~ IREF^0.777 at typical, 0.803 at slow, 0.767 at fast (model bench, commit 42087ae) |
| L-4 drawn core | signoff/vdga_core.toml | SIGNOFF PASS: DRC clean in both decks, LVS 116 devices; 215.9 x 74.4 um |
| L-5 wire loads | estimated loads between leaves and in the mirror, slicer and limiter; extraction in the core | q and selftest above are on the extracted core |
| L-6 plan budgets | `vcm_loop` zout_ohm_2mhz; the counter's flow (`logic_flow`) | 142 ohm at slow against 150 ohm; 34 flip-flops and one clock-gating cell in the routed counter |
| R3-1 to R3-6 amplitude loop | the loop's benches while it was in the design | see design notes, amplitude control: the loop is not in the design |

Budget notes from the block benches:

- BP offset over 30 seeds at typical: sigma 7.6 mV (`core_offset`, run with a 30-sample row in a
  configuration that is not committed, on the first landing). The slicer and limiter follow BP's own mean (REF).
- IREF for 2.0 MHz: 14.1 uA at typical (q bench, extracted core), about 17.3 uA at slow and 11.7 uA at fast
  (selftest iref_ua).
