Design review of the plan
=========================

The plan was reviewed twice before design work, by reading: once in three passes (ordinary operation;
limits, errors and mode changes; budgets), and once more against the specification. Each case below is a
concrete failing case found in the plan, with the change made and the bench, test or run that covers it.
Current figures for each case are in "Design review: status of each case".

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
     - planted fault ``beta_low`` against ``main_typical``; counter timeout case in ``logic_cases``
   * - DR-6
     - Power-down with IREF shunted, the counter clock running and nodes floating draws tens of uA.
     - high
     - IREF path opened and pin pulled to VDDA; clock gated; outputs and VCM clamped; SLICE held at 0.
     - ``pd`` bench (IREF from a VDDA mirror); ``logic_cases`` (no register toggles while PD is high)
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
     - own row ``counter_cases``: two measurements at different frequencies, PD pulses with TE high
   * - R2-2
     - PD high at fast with the 16 MHz reference running: gates ahead of the clock gate switch about 25 fF,
       0.8 uA, which the pd figure (analog current plus Liberty leakage) leaves out.
     - medium
     - The first cell on CLK is a gate that PD holds static (CLK and not PD); its input pin's switching
       current at 16 MHz is to be added to the pd figure from the counter's Liberty and routed netlist.
     - pending: the counter's netlist and Liberty figures come with its flow
