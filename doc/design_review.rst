Design review of the plan
=========================

The plan was reviewed twice before design work, by reading: once in three passes (ordinary operation; limits,
errors and mode changes; budgets), and once more against the specification. Each case below is a concrete
failing case found in the plan, with the change made and the bench, test or run that covers it. The first
landing (the whole circuit on transistors) was then reviewed by reading and running it from a clean clone (L-1
to L-6), and an amplitude loop meant to answer L-1 was reviewed before it was built, by a reviewer given only
the specification, the architecture and the change (R3-1 to R3-6). That loop is not in the design as it stands
(L-1), so the R3 cases record the review and the answers the built loop gave. The test-mode damping by gm
ratios that answers L-1 now was reviewed the same way once its first cut (excess gain 0.11) had been simulated
on a branch, before it was merged (R4-1 to R4-7). The review of the second and third landings (M-1 to M-6) and
of the plan for the operating range and the fourth-order cascade (C-1 to C-5) follow; the amplitude knee's
reference and the slicer's hysteresis were reviewed before they were built by a reviewer given the
specification, the architecture and the change, with small runs of its own on scaled copies of the limiter and
a probe of the reference (R5-1 to R5-5; its estimates are marked as such). The review of the test mode over
mismatch (N-1 to N-3) and of the plan for its amplitude loop (T-1 to T-5) came next; the loop's first cuts
were then reviewed while they were being simulated, by a reviewer given the specification, the architecture
and the circuit, who ran its own test-mode transients on a frozen copy (R6-1 to R6-5). Current figures for
each case are in "Design review: status of each case".

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slow corner, 1.62 V, -20 C, inputs at mid-rail: a complementary series-pair stage has its PMOS half
       off (pfet_01v8 threshold about 1.1 V) and its NMOS half's tail starved.
     - high
     - NMOS-only lvt series pairs with folded current sensing; VCM at VDDA/2; cascoded mirrors.
     - ``headroom`` bench (least VDS - VDSAT at IREF 10 uA and 32 uA)
   * - DR-2
     - gmQ set to gmA/4 by a 1/16 current ratio drifts with inversion level: Q 2.67 at typical, 3.0 at
       slow; beta moves over the tuning span.
     - high
     - Every gm counted in identical units at one current density (gmA = gmB = 4, gmQ = 1, gmC = 5, so
       beta = 4/5; gmC was raised from 6 units when the loop gain at fast proved too small to start).
     - ``ratios`` bench (gmQ/gmA and beta at both span ends); ``q`` row
   * - DR-3
     - gmC compressing first raises beta, so the test-mode swing runs to about 200 mV and overdrives gmA and gmB.
     - high
     - A dead-zone limiter at BP, on in test mode only, its threshold from a current through res_high_po.
     - ``selftest`` prints the held amplitude (osc_mv, osc_min_mv, osc_max_mv) at every corner
   * - DR-4
     - Transmission gates at mid-rail, slow corner: R_on of tens of kohm in the oscillator loop reads the
       count 3-4% low.
     - high
     - lvt gates sized at slow, R_on under 2 kohm over VCM +-150 mV.
     - ``switch`` bench
   * - DR-5
     - Loop gain 0.95: the tone left on until TE rings down for 24 periods at the right frequency and the
       self-test passes; with no edges the counter never finishes.
     - high
     - IN quiet 5 us before TE; pass needs PASS, DONE and a held amplitude; counter timeout after 4096 CLK.
     - planted fault ``beta_low`` against ``main_typical``; counter timeout case in ``logic_cases``;
       timeouts with SLICE stuck and with SLICE too slow in ``logic_bench``
   * - DR-6
     - Power-down with IREF shunted, the counter clock running and nodes floating draws tens of uA.
     - high
     - IREF path opened and pin pulled to VDDA; clock gated; outputs and VCM clamped; SLICE held at 0.
     - ``pd`` bench (IREF from a VDDA mirror); ``logic_cases`` (no register toggles while PD is high);
       ``logic_bench`` (outputs cleared throughout every stretch of TE low or PD high)
   * - DR-7
     - The tracking budget summed to 5.4% against 5%: gm compression at the held amplitude, the W-node lag
       and mismatch at 3 sigma.
     - medium
     - Held amplitude 25-60 mV with gm compression under 0.5%; the W-node lag cancelled; budget under 4%.
     - ``selftest`` (track_err_pct at each corner and over 10 mismatch samples)
   * - DR-8
     - Settling budgeted from the DC point: from power-down, C1 and C2 start at VSS and the VCM buffer must
       source and sink 40 uA.
     - medium
     - Settling taken from the powered-down state; the VCM buffer sources and sinks 40 uA.
     - ``settle`` row, from PD at every corner; own row settle_te_high (``settle_te``), TE already high at
       release
   * - R2-1
     - The counter clears PASS and DONE on a synchronised TE rise, but its clock stops with TE low, so the
       synchroniser keeps its ones: a second TE rise, or a PD pulse with TE high, shows the old result.
     - high
     - TE low or PD high clears the synchronisers, edge detector and all measurement state at once;
       release is synchronised to the gated clock.
     - own row ``counter_cases``: two measurements at different frequencies, PD pulses with TE high;
       ``logic_bench``: counts cut short by TE low and by PD high at random times, each followed by a
       fresh count checked against the reference model
   * - R2-2
     - PD high at fast with the 16 MHz reference running: gates ahead of the clock gate switch about 25 fF,
       0.8 uA, which the pd figure (analog current plus Liberty leakage) leaves out.
     - medium
     - The first cell on CLK is a gate that PD holds static (CLK and not PD), an and2b_1 with CLK on the
       input that has no inverter of its own; its pin's switching current at 16 MHz and the counter's
       leakage are added to the pd figure from the kit's Liberty.
     - ``pd`` (i_counter_clock_ua, i_counter_leak_ua); ``logic_flow``
   * - L-1
     - The dead-zone clamp absorbs an excess loop gain of 0.35-0.67 with a current that leads BP by 7-10 deg:
       the count reads -2.7% at typical and -4.2% in a mismatch sample, H3 of BP -24.6 dBc.
     - high
     - In test mode the leaf ``damping`` opens R1 and turns the two gmX units on, so the loop's excess gain is
       a ratio of gms alone, 0.16 at every corner, and the clamp absorbs a small, steady excess (R4-1 to
       R4-7). A slow amplitude loop (block ``agc``) had been built and reviewed first (R3-1 to R3-6); it met the
       targets at the three corners but failed 7 of 30 mismatch samples at typical, and is not in the design.
     - ``selftest`` osc_err_pct, track_err_pct, h2_dbc, h3_dbc at every corner; own rows osc_err,
       track_tight, track_mismatch_tight, loop_excess; ``make mismatch``
   * - L-2
     - Q 1.90 at typical and 1.69 at fast; a -3 sigma die at fast falls under 1.6.
     - medium
     - R1 set so that Q at typical is 2.0 on the extracted core (32.3 kohm).
     - ``q`` row at every corner; ``make mismatch`` (30 seeds of q at fast)
   * - L-3
     - f0 moves 6.07x over the 10:1 span (gm about I^0.78): the units run in moderate inversion, not eq. 3's
       square law.
     - low
     - The law as measured goes into the datasheet and the model takes gm from the block benches.
     - ``core_gm`` k at each corner; ``tune``; the ``model`` bench's k of each group at each corner
   * - L-4
     - The drawn core would hold about 280 devices, of which only the units and gates need a common centroid.
     - medium
     - ``vdga_core`` is the 16 units (gmX included) and both gates with their enables and the P and W clamps,
       drawn in four point-symmetric rows; the sensing and output mirrors and the lead capacitor are the
       schematic leaf ``vdga_mirror``.
     - ``signoff/vdga_core.toml`` (DRC, LVS, row tg_ron); ``layout/implants.py`` in ``make test`` (psdm and
       nsdm 0.125 um past diffusion and tap, psd.5a); every whole-circuit bench on the extracted core
   * - L-5
     - Estimated wire loads stopped at the top level; the sensing nodes, W and the inner nodes of the
       amplitude control and slicer had none.
     - medium
     - Estimated loads with their lengths on the sensing nets and W between the leaves, in the mirror leaf,
       the slicer; the drawn core's own wiring comes from extraction.
     - ``selftest``, ``q`` on the extracted core
   * - L-6
     - Two plan budgets set without the design's reasons: 25 flip-flops, 100 ohm for the vcm buffer.
     - low
     - Budgets of 36 flip-flops and 150 ohm.
     - ``vcm_loop`` zout_ohm_2mhz; the routed counter of ``logic_flow`` (34 flip-flops)
   * - R3-1
     - A PI amplitude loop that starts with g_x near zero must climb 0.23 V on its control node before it
       holds, so the amplitude overshoots into the count; its gain differs 3.4x between slow and fast.
     - high
     - The control node is precharged to VPRE, where g_x would be about 8 uS (a 20-unit replica of the
       steering device). At TE the detector's start-up current (28 nA) through RZ lifts VC by about 18 mV,
       so g_x starts at zero and the oscillation grows at the full excess gain; the held point is then
       20-60 mV of VC away, and the control current is steered (1.5 units less what VC takes), so k_g varies
       little over the corners. The integrator winds up only about 40 mV on 2.6 pF before the amplitude
       arrives.
     - the loop's own bench ``agc_loop`` and ``selftest``, while the loop was in the design (design notes)
   * - R3-2
     - A diode precharge at 1/50 of a unit needs 106-280 us to set 46 pF; the selftest gives about 10 us.
     - high
     - Stiff replica on 1.5 units (about 100 uS) switched onto VC and onto the integrating capacitor, which
       is 2.6 pF, not 42 pF: set within 0.1 us.
     - ``selftest`` (vc_te_mv, the precharged control node at TE: 542-666 mV over the corners)
   * - R3-3
     - g_x folds back above VBN and the control node has no clamp: past the peak the loop latches.
     - medium
     - VAGC is the gate of a tail-sized diode fed at most 1.5 units (the source that the steering device
       draws from), so VAGC stays within about 25 mV of VBN, under the fold-back peak at every corner.
     - ``selftest`` vagc_end_mv while the loop was in the design (604-747 mV against VBN 0.67-0.78 V)
   * - R3-4
     - Ripple at 2 f0 on the control node moves the frequency by up to 0.14% (0.52% for a faster loop), and
       gmX's susceptance adds 0.16-0.2%.
     - medium
     - BP and LP are detected together by square-law cells: the ripple moves to 4 f0 (about 1% of the pump
       current, ``agc_det``), which pulls no frequency. The susceptance of gmX and the wire-load lags of P, W
       and the gmA sensing nets are taken up by the re-tuned test-mode lead capacitor (3.2 pF).
     - ``selftest`` osc_err_pct at every corner
   * - R3-5
     - A threshold of unit current through res_high_po moves from 23 to 43 mV over the corners; at fast the
       held amplitude sits 1.5 mV over the 25 mV floor.
     - medium
     - The reference is VCM x 23/643 from two res_high_po of one width (a ratio of like resistors): it moves
       with VDDA alone. The held amplitude is 1.42 times it, about 48 mV at 1.8 V (44.7-53.7 mV at the corners).
     - the loop's detector bench ``agc_det`` while the loop was in the design
   * - R3-6
     - C_i of 42 pF MIM is twice C1 + C2 in area; as MOS capacitors it loses capacitance at start-up.
     - low
     - Detector tails at a twelfth of a unit and RZ 650 kohm: C_i is 2.6 pF MIM; CP is the steering gates.
     - the loop's own bench ``agc_loop`` while the loop was in the design
   * - R4-1
     - Test-mode damping by gm ratios with an excess gain of 0.11: at fast seven mismatch samples held BP at
       20.0-36.6 mV and three gave pass = 0 under the 25 mV floor, where the landed clamp had held them at
       27.7-40.6 mV. The clamp's knee follows a unit current through res_high_po, about 20-24 mV at fast.
     - medium
     - Excess gain raised to 0.16 (gmX copy 2.6:4): fast holds 33.4 mV at its corner. selftest at fast
       joined the mismatch record. The knee's spread over the corners is open (signoff/pending).
     - ``make mismatch`` (selftest at fast)
   * - R4-2
     - With an excess gain of 0.11 its spread over 30 samples a corner (sigma 0.042, gmX/gmA and beta
       anti-correlated) reached 0.026: a few dies in a thousand would not oscillate, and under 0.045 the
       oscillation cannot grow from the slicer's 8 mV hysteresis to the clamp within the 8 ignored edges.
     - high
     - Excess gain 0.16; its least over 10 samples at each corner is 0.087. An own row holds it over 0.045.
     - own row ``loop_excess`` (bench ``loop_gain``, 10 samples at every corner)
   * - R4-3
     - A die at the excess floor takes 20.9 us at slow to reach steady amplitude with TE already high at
       power-down release, since the regrowth after REF settles scales as 1/excess.
     - medium
     - Excess gain 0.16 and REF precharged through the start delay.
     - own row ``settle_te_high``
   * - R4-4
     - Opened, R1 and the switch still hang 35-44 fF on BP in test mode (about -0.2% on the oscillation);
       the cell's comment said otherwise.
     - low
     - Comment corrected; the shift is inside osc_err.
     - ``selftest`` osc_err_pct
   * - R4-5
     - osc_err holds its 0.5% only at the nominal corners: mismatch samples at fast read -0.88 to +1.13%, as
       they did with the landed clamp.
     - medium
     - None: the spread comes from the gms' phase mismatch, not the clamp. The records give it.
     - ``make mismatch``
   * - R4-6
     - VBN dips 42 mV for about 0.3 us when TE rises, as the gmX tails' gates charge.
     - low
     - None: it is over well inside the 8 ignored edges (about 4 us).
     - ``selftest``
   * - R4-7
     - H2 and H3 of BP in test mode stay above -35 dBc at slow, because the clamp still sets the amplitude;
       the start delay's comment gave 3 us where RDY rises at 1.8-2.7 us.
     - low
     - Comment corrected; H2, H3 stay stretch rows, listed in signoff/pending.
     - own stretch rows ``osc_h2``, ``osc_h3``
   * - M-1
     - Tuning top: at ss, 1.62 V, 85 C, 2.5 MHz needed IREF 30.9 uA, where gmQ's PMOS cascode in the mirror
       leaf (xpcqxp) sat 287 mV out of saturation; Q at the 2.5 MHz trim read 2.51 there and BP THD -22.6
       dBc; at the 1.5 MHz trim at fast Q read 1.48 and 1.53.
     - high
     - C1 = C2 = 8 pF (2.5 MHz at ss, 1.62 V, 85 C now needs 21.5 uA), VCM at 0.52 VDDA, the NMOS mirrors
       twice as wide over half the degeneration; BP's damping by gm ratio (C-3).
     - own rows ``headroom_cold``, ``headroom_top`` (``make headroom``, schematic), ``headroom_mirror_top``
       (extracted core), ``q_span_low``, ``q_span_high``, ``thd_top``; ``make crossings``
   * - M-2
     - The headroom stand-in ran two benches under one target with an ignored failure.
     - medium
     - One bench a row (headroom at 2.0 MHz, headroom_top at the 2.5 MHz trim, headroom_mirror), each run of
       ``make headroom`` gates CI.
     - ``make headroom`` in ``.ci/run``
   * - M-3
     - At ss, 1.62 V, -20 C with R and C low, 30 mismatch samples of Q spanned 1.605-1.829 (sigma 0.059):
       R1 carried about half of BP's damping.
     - high
     - gmQ's BP copy 1:1 (about 0.47 gmA), gmX's always-on copy 1.6:4 and a switched test-mode copy 1.24:4
       (test-mode excess 0.16), R1 195 kohm (a tenth of the damping).
     - ``make mismatch`` (q at slow_rc_low, 30 samples); ``q`` at every corner and crossing
   * - M-4
     - The clamp's knee followed IREF times R: held 35.2 mV at fast, 54.0 mV at slow, 66.9 mV at ss,
       1.62 V, 85 C with R and C high (pass = 0), 60.1 mV at ff, 1.98 V, 85 C with R and C high (pass = 0).
     - high
     - Leaf ``kref``: I_K = VDDA/(2 R_K) from an OTA holding R_K at VDDA/2; the limiter's tails and catch
       biases on VBK, so the knee is VDDA times a ratio of res_high_po lengths (R5-1 to R5-5).
     - ``selftest`` at every corner, crossing and span end; own rows ``osc_held_min``, ``osc_held_max``,
       ``main_span``, ``osc_held_min_span``, ``osc_held_max_span``; ``make mismatch``
   * - M-5
     - In a fresh clone with an empty HOME, ``make demo`` found no drawn core and ``make test`` no pytest.
     - medium
     - Each target makes its own venv from requirements.txt, the counter library and the layout.
     - ``.ci/run`` calls both in a fresh clone
   * - M-6
     - A 210-line hand-written Liberty reader.
     - low
     - The kit's Liberty read through the liberty-parser package; the figures and their tests kept.
     - ``tests/test_liberty.py`` (known answers, rel 1e-9)
   * - C-1
     - One vcm buffer for both sections of CISQUAD4: twice the load halves its output pole (about 40 deg
       left at ss, 1.62 V, -20 C with R and C low), and section B's HP current (about 15.6 uA) puts about
       2.2 mV on section A's reference.
     - high
     - Each section has its own vcm divider and buffer inside the shared subcircuit ``section``, and its
       own VCM node in the model.
     - CISQUAD4's own rows ``vcm_stable_a``, ``vcm_stable_b`` (bench ``c4_vcm_loop``, each buffer at its
       own section's load)
   * - C-2
     - A change of SEL with TE high does not clear the counter: section A counted, SEL moved, B logged as a
       pass without being counted, or A's ring-down mixed with B's growth.
     - high
     - SEL held by a latch of kit devices (leaf ``testsel``) transparent only while TE is low or PD is
       high, so the sections swap only across a TE fall, which clears the counter.
     - CISQUAD4's own rows ``sel_held`` (bench ``c4_selswap``) and ``selftest_both`` (A, TE low, then B,
       bench ``c4_selftest``); planted fault ``sel_latch_transparent``; ``benches/testsel.sp``
   * - C-5
     - The cascade's section values were scaled from the ideal section: BP carries capacitance that does not
       scale with C, so the centres would stand at 1.398 against 1.429, and Q near 3.3.
     - medium
     - C1, C2 and each section's gmQ copy sized from the built section's measured node totals and Q
       (bench ``c4_terms``): the totals stand at 1.449 and the centres at 1.429, since part of the load is
       not a capacitance; C1, C2, R1 and the gmQ copy outside the drawn core and the mirror leaf.
     - CISQUAD4's own rows ``centre``, ``bandwidth``, ``flat_centre``, ``skirt_low``, ``skirt_high``
       (bench ``c4_ac``)
   * - C-3
     - R1's share of BP's damping goes as 1/f0 against gm: Q left 1.6-2.4 at the ends of the tuning span.
     - high
     - As M-3.
     - own rows ``q_span_low``, ``q_span_high`` at both temperature ends; ``make crossings``
   * - C-4
     - The slicer's hysteresis was a unit current through RD: about 28 mV at the 2.5 MHz trim at slow, 6-7
       mV at the 1.5 MHz trim at fast.
     - medium
     - The hysteresis current IH from VBK (I_K), RD res_high_po w=0.35 l=9.6: about a third of the held
       amplitude.
     - own row ``slicer_hyst`` (bench ``slicer_trip``) at the IREF of both span ends, every corner and
       crossing
   * - R5-1
     - With the limiter's currents fixed at I_K, the clamp's lag grows where f0 is high and I_K low: 11-15
       deg with 12/1 pairs and 4/4 mirrors at the 2.5 MHz trim at ss, 1.62 V, 85 C, about +1.5% on the count
       (estimate).
     - high
     - The 6/0.5 pairs and 2/2 mirrors stay (the larger ones also coupled more of BP onto REF, design notes).
       Measured instead of estimated: osc_err -0.87 to +0.11% at the 2.5 MHz trim and +0.23 to +1.25% at the
       1.5 MHz trim over 14 corners (selftest); the span's ends miss 0.5% (signoff/pending, osc_err_span).
     - own rows ``main_span``, ``osc_held_min_span``, ``osc_held_max_span``; ``make crossings``
   * - R5-2
     - kref switched on by TE slews for 3-5 us: the oscillation grows with no knee and no hysteresis, the
       ignored edges are spent while it grows.
     - high
     - kref on whenever PD is low; a 0.3 pF Miller capacitor across M_K in place of 0.8 pF to the rail, so
       I_K settles within 1.9 us of PD falling at slow with the least IREF.
     - own rows ``kref_start``, ``kref_pm`` (bench ``kref_loop``) at IREF 5 and 22 uA, every corner
   * - R5-3
     - The knee still follows VDDA (1.22 over the supply range), and the fixed clamp slope against an excess
       that follows f0 C: about 53 mV at ff, 1.98 V, 85 C with R and C high at the 2.5 MHz trim, with no room
       for mismatch.
     - high
     - Knee centred so that the least and largest held amplitudes over the 14 corners and both span ends,
       35.2 and 53.4 mV, sit inside 30-55 mV; the spread over mismatch stays open.
     - own rows ``osc_held_min``, ``osc_held_max`` and their span rows; ``make mismatch``
   * - R5-4
     - M_K's gate, the OTA's output, floats when kref is off: R_K could draw 6.3 uA in power-down.
     - medium
     - A pfet_01v8 from the OTA's output to VDDA with its gate on EN, so it conducts only while kref is off.
     - ``pd`` row at fast
   * - R5-5
     - Larger limiter pairs put more gate on BP and REF: BP pin 29 to 72 fF, REF share 5.6 to 9.8%.
     - low
     - The pairs stay at 6/0.5 (R5-1).
     - ``limiter_off`` (cbp_on_ff, cref_ff)
   * - N-1
     - The clamp clips BP on one side under mismatch and its harmonics pull the count: -6.42% at ss, 1.62 V,
       -20 C with R and C low; one slow sample makes no count.
     - high
     - The clamp is replaced by an amplitude loop that trims gmX's tails (leaf ``agc``); nothing conducts
       on a peak.
     - own rows ``osc_h2``, ``osc_h3`` (-40 dBc, every corner), ``osc_err``; ``make mismatch`` with the fit
       of osc_err against h2^2 and h3^2
   * - N-2
     - The held amplitude (40 mV) is small against the offsets that set it; samples under the 25 mV floor.
     - high
     - The hold is set by square-law cells against a tap from I_K and a quarter unit of IREF; the plan's
       60-90 mV hold was not kept, since the units' gm sags 0.9% at fast at 60 mV and the count reads it
       (R6-1). The spread over mismatch stays open.
     - own rows ``osc_held_min``, ``osc_held_max`` and their span rows; ``make mismatch``;
       signoff/pending (amplitude_mismatch, held_amplitude_plan)
   * - N-3
     - The span's ends carry the clamp's cancellation: osc_err +0.23 to +1.25% at the 1.5 MHz trim.
     - medium
     - The lead capacitor re-tuned with the loop in (4.1 pF). The linear oscillation still reads high at the
       1.5 MHz trim and low at 2.5 MHz, so the span's error is the core's own, not the clamp's.
     - selftest at ``ftrim`` 1.5 and 2.5 MHz; signoff/pending (osc_err_span)
   * - T-1
     - A slow loop cannot take back the start excess before the count: BP peaks near 350 mV.
     - high
     - A fast one-sided path into VAGC beside the PI integrator; a floor and a ceiling on the integrator.
     - own rows ``osc_held_*`` (the envelope over the count), ``osc_settle``; own row ``agc_pm`` at both
       span ends (bench ``agc_step``)
   * - T-2
     - Holding zero excess needs gmX at about twice its current.
     - high
     - gmX's test-mode copy 3.3:4, so a unit on the tails damps every sample; the start at 0.3 of a unit.
     - own rows ``loop_excess`` (start) and ``loop_ceiling`` (1.3 units), 10 samples
   * - T-3
     - VAGC also sets the filter's Q.
     - high
     - VAGC switched to VBN whenever TE is low or PD is high; the integrator precharged on its own node.
     - own row ``q_after_te`` (bench ``q_te``: Q from a ring-down before and after a TE cycle)
   * - T-4
     - At 90 mV the count follows the large-signal gm.
     - high
     - The units' describing-function gm measured at each corner (bench ``core_df``); the hold chosen near
       45 mV from it (N-2).
     - ``core_df``; own row ``osc_err``
   * - T-5
     - The pull budget did not add up, and the lead capacitor was set against the clamp.
     - medium
     - The lead capacitor re-tuned with the loop in, at the held amplitude, at the three corners (4.1 pF).
     - own row ``osc_err``
   * - R6-1
     - No one lead capacitor brings osc_err within 0.5% at all three corners: +0.56% at slow and -1.06% at
       fast with the hold at 56-72 mV, which follows VDDA.
     - high
     - A quarter unit of IREF in the tap flattens the hold over the corners, and the hold is lowered to
       about 45 mV.
     - own row ``osc_err``
   * - R6-2
     - The self-test's pass window still held the clamp's 25-60 mV while the loop held 65-72 mV.
     - high
     - The hold moved inside the window (R6-1).
     - rows ``main``, ``main_typical``; own rows ``osc_held_*``
   * - R6-3
     - The envelope moves 53-59 mV during the count at slow.
     - medium
     - RZ 1 Mohm, CI 0.7 pF, the steering tail a unit (design notes).
     - own rows ``osc_held_min``, ``osc_held_max``; ``agc_pm``
   * - R6-4
     - Two slow samples hold with the steering pair near its ceiling.
     - medium
     - The steering tail from 0.8 to 1.0 unit: ceiling 1.3 units.
     - own row ``loop_ceiling``; ``make mismatch``
   * - R6-5
     - A comment gave RT's length and reference voltage from an earlier cut.
     - low
     - Comments restated with the final sizes.
     - reading
