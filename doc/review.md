# Design review: status of each case

Every figure below is from `signoff run signoff/cisquad.toml` in CI on a clean clone of commit a12d295
(schematic with estimated wire loads), unless a block bench is named; those were run with
`signoff sim signoff/cisquad.toml BENCH --corner CORNER`. The cases themselves are in "Design review of the plan".

| case | answered by | figure now |
|---|---|---|
| DR-1 headroom | `headroom` bench, own rows headroom_cold and headroom_top | least VDS - VDSAT 106 mV at slow (IREF 10 uA), 96 mV at fast with 32 uA. At slow with 32 uA, a case outside DR-1, the tails are 145 mV into triode; tune_high still holds there |
| DR-2 ratios by unit count | `ratios` bench, stretch rows gmq_ratio*, beta* | gmQ/gmA 0.293-0.301 and beta 0.797-0.806 over the corners and both span ends. gmQ is one unit with its BP copy 1.2 times wide, so gmQ/gmA = 0.30 |
| DR-3 amplitude held | `selftest` osc_mv | 44.3 mV typical, 55.4 mV slow, 34.6 mV fast; 36.9-53.2 mV over the 10 seeds at typical |
| DR-4 gate R_on | `switch` bench, own rows switch_ron_in, switch_ron_w | 1.27 kohm at slow, both gates |
| DR-5 false pass | planted fault `beta_low` against main_typical; counter timeout in `logic_cases` | caught: pass = 0 with loop gain 0.94; the timeout case passes (DONE = 1, PASS = 0, COUNT = 1023 at 4096 CLK) |
| DR-6 power-down | `pd` row; no register toggles while PD is high in `logic_cases` | 0.0049 uA at fast, analog only; the counter's leakage and first-cell switching are pending (pd_counter) |
| DR-7 tracking budget | `selftest` track_err_pct | -2.70% typical, -2.67% slow, -1.29% fast; -1.88% to -4.16% over the 10 seeds at typical. The budget of 4% is not held for every seed |
| DR-8 settling from power-down | `settle` row; own row settle_te_high (`settle_te` bench) | 1.50 us at every corner, read to the end of a whole period (0.5 us steps). With TE already high at release the oscillation holds its amplitude 17.84 us (typical), 20.02 us (slow) and 17.69 us (fast) after PD falls, against 20 us: missed at slow, pending |
| R2-1 counter restart | own row counter_cases (Icarus) | 0 failures: two measurements at different frequencies, PD pulses with TE high |
| R2-2 clock switching in power-down | RTL: CLK first meets a gate that PD holds static | figure pending (pd_counter) |

Budget misses noted by the block benches:

- VCM buffer output impedance at 2 MHz: 85 ohm typical, 142 ohm slow against 150 ohm (`vcm_loop`, after the
  Miller capacitors went to 10 x 10 um for the crossings).
- BP offset over 30 seeds at typical: sigma 7.6 mV (`core_offset`, run with a 30-sample row in a
  configuration that is not committed). The slicer and limiter follow BP's own mean (REF), so it no longer moves their thresholds.
- IREF for 2.0 MHz: 13.8 uA at typical, 16.4 uA slow, 11.9 uA fast (`selftest` iref_ua), not about 10 uA,
  because the unequal pairs give away about half the gm of balanced ones.
- Counter: 34 flip-flops and one clock-gate latch against 25 flip-flops (Yosys `synth` of rtl/selftest.sv, run
  by hand; the flow that will count them is pending).
