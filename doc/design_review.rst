Design review
=============

The plan was reviewed twice by reading it against the specification and the locked
rows, before any circuit existed, and the design again after the first landing, the drawn
core and the calibration. The table keeps every case that was found, what was
done about it, and the test or run that now covers it. Where the part is not built yet,
the rule is written into its description and the case stands in ``signoff/pending``.
Figures quoted here are from runs of ``signoff sim`` at the named corner, or from the
clean-clone CI run where it is named, with the core extracted once it was drawn and all five
leaf blocks extracted once every block was drawn.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff_hot, code held: lvt mid-rail gates leak about 0.5 nA into the 2 pF threshold
       and the Cd node, so both halves end early and the period shortens by 1 to 3%.
     - high
     - Comparator input gates, Cc sharing gates and the Cc precharge devices are
       regular-threshold. The gate's nfet was W=1 L=0.25 and its pfet L=0.3; for the
       1 kHz range (R2 below) they are W=1 L=0.18 and W=0.42 L=0.5.
     - Switch bench with rows ``switch_on`` (ss_cold, below 1 Mohm, 476.9 kohm in the
       clean-clone CI run) and ``switch_off`` (ff_hot, below 40 pA, 3.51 pA). Planted fault
       ``short_midrail_pfet``. Supply and drift rows at ff_hot.
   * - 2
     - Jitter at tt: 20 nA per input device and a 0.5 us decision give 190 to 270 uV
       over 1/(2 t_d), or 310 to 430 ppm.
     - high
     - Budget the comparator as the square root of S/(2 t_d). The first stage takes
       320 nA (16 bias units) and the nfet mirror is at L=8.
     - Jitter bench, integrating the comparator's ``.noise`` up to 1/(2 t_d) with t_d
       measured at the corner (220 ppm worst, at ss_cold). The crossings at 1.62 V and
       85 C give up to 270 ppm. The first cut at 160 nA gave 329 ppm at tt. Planted fault
       ``comparator_half_tail`` (8 of the 16 tail units) raises the model's loop delay and
       noise and is caught by ``jitter_hot_low_supply`` (338 ppm at ss, 1.62 V, 85 C in
       ``signoff sim`` of the jitter bench on a patched copy).
   * - 3
     - trim_step at ss_cold: the MIM dw moves a unit plate further than a 16-unit plate,
       so small-plate steps reach 1.00 to 1.02%.
     - high
     - ``scripts/trim_map.py`` picks every entry at all three cap corners, first from
       Ca (w + dw)(l + dw) and, on the drawn core, from the bank's fitted bit weights with
       a 0.96% limit, now from a fit of every bank value with a 0.99% limit (P1). The
       8-unit plate and the 16-unit plates of the bank and Cc keep small plates to the
       least significant bits.
     - Bank bench (``trim_step``) at every corner on the extracted core, and the same
       bench alone on the core in ``signoff/core.toml`` (row ``core_step``);
       ``tests/test_trim.py``. The function row at ss_cold and ff_hot. On the drawn core
       the map is built from the bank's fitted bit weights (see the last review below).
   * - 4
     - Drift at ss_cold: the res_xhigh_po tc1 follows its sheet resistance, so the fixed
       1 to 4.8 ratio cancels exactly only at typical.
     - medium
     - The drift correction uses each corner's own tc1. The bias runs on res_high_po.
       The locked drift row stays pending with a 'tool:' reason.
     - Drift bench prints ``ppm_per_c`` and ``kit_ppm_per_c`` at every corner; row
       ``drift_kit`` holds the second to 250 ppm/C.
   * - 5
     - Agreement at tt: Rd string capacitance and comparator input charge lengthen the
       halves by about 1.7%, which R and C measured apart miss.
     - medium
     - The model's time constant and per-code slope are fitted at each corner from
       half-periods of the whole circuit at codes 8 and 56, split at the comparator's
       input crossing, with Cd of each bank bit from a small-signal run of the core
       (``scripts/model_fit.py``).
     - Agreement bench (``benches/agreement.py``) at every corner, row ``agreement``:
       the model against the whole circuit with the extracted core at code 32, which
       neither fit point holds: 0.012 to 0.018% over the three corners in the clean-clone
       CI run. The calibrate bench prints the fitted figures (``model_delay_us``,
       ``model_fall_cpar_ff`` and the rest).
   * - 6
     - en tied high while VDD ramps: with en low as the only reset, the logic powers up
       in any state.
     - medium
     - The bias provides a ready flag. The logic resets asynchronously while en or
       ready is low and leaves reset on ref_clk.
     - Bias bench ramp with en high (``ready_ramp_us``). Logic bench cases ``power_up``
       (en high, ready late, ref_clk stopped: done 0, trim 32), ``en_drop`` and
       ``ready_drop`` (mid-calibration and after done). Reset test in
       ``tb/slow_ebb_reset_tb.sv`` (row ``logic_reset``).
   * - 7
     - A 200 ns cal pulse, or one before ref_clk starts, is missed by the synchroniser.
     - medium
     - cal is a level, raised while ref_clk runs and held until done rises. A rise seen
       on two ref_clk edges starts a calibration.
     - Logic bench cases ``late_ref_clk`` (cal held before ref_clk starts: code 31, the
       best) and ``short_cal`` (a 200 ns pulse runs no calibration and leaves code 32,
       printed as documented behaviour). Both stated in the datasheet.
   * - 8
     - CI time: a core of 1,630 unit MIM devices takes 13 to 19 minutes per extraction.
     - medium
     - Cd0, Cc and the large bank bits are 16-unit plates. The schematic core holds 178
       MIM devices.
     - The drawn core holds 228 MIM devices (112 active, the rest dummies and spares) and
       Magic extracts it in a few seconds. The CI time is in the README.
   * - 9
     - ref_clk stopped for 1 ms in the first window: the search ends about 1.8% off.
     - low
     - No fix. The datasheet states that ref_clk must run from the request until done.
     - Logic bench case ``ref_clk_stop``, printed as documented behaviour. A 1 ms stop
       pauses the window, so it mostly costs nothing: the tt case from 0.5 ms ends on the
       best code. Where the restart falls in the middle of an oscillator period a
       decision can flip, as the ss_cold case from 4.5 ms shows (code 9 for the best 6,
       2.55% off, ``make logic``).
   * - 10
     - Typical period: 2 x 7.1 Mohm x 10 pF x ln 2 is 98.4 us, not 98.8 us.
     - low
     - Rd is 7.0 Mohm with string capacitance and delays in the period budget.
     - Trim bench at tt lands on code 31 (100.32 us, 0.31% from 10 kHz, extracted core,
       ``signoff run signoff/slow_ebb.toml``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Supply ramp with en tied high: an unbiased comparator output comes up high, the
       falling branch starts without precharge, and at -40 C nothing frees it.
     - high
     - The bias ready flag enables the comparator and the phase generator. Until ready
       rises, both branches sit precharged and the comparator output is held high, so
       the first half is a full falling half.
     - Startup bench: a supply ramp from 0 V with every capacitor discharged and en tied
       to the supply, row ``startup_ramp`` (0.25 periods at tt).
   * - S2
     - ngspice drops the res_xhigh_po coefficient, which narrows the simulated Rd spread
       by about 1.054, so a kit part could run out of codes while the function row passes.
     - high
     - The trim bench computes the code the kit's Rd would need, with the xhigh body
       coefficients restored at the corner's own tc1.
     - Row ``trim_reach``: that code must lie within 0 to 63 at every corner.
   * - S3
     - A repeat calibration: done stays high through the synchroniser, so the host can
       take the old done for the new one.
     - medium
     - A new cal rise pulls done low at once, through a gate ahead of the synchroniser,
       and done stays low until that calibration finishes.
     - Logic bench cases ``again_after_done`` (done low 1 ns after the second request and
       held low until the new code, which moved from 31 to 27 after a 3% change of Rd)
       and ``again_during`` (a rise in mid-calibration starts again from code 32).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Passives against transistors were never run: slow transistors with low passives
       (slowest comparator against the shortest RC) and fast transistors with high
       passives.
     - medium
     - ``make crossings`` writes ``build/crossings/slow_ebb.toml`` with those corners at
       both supply ends and runs the shortest benches there, outside CI.
     - ``doc/crossings.md``, regenerated on the extracted core by ``make crossings``.
       The blocks work at every crossing. Slow transistors with low passives at -40 C and
       fast transistors with high passives at 85 C needed kit codes of 66.97 and -2.41 on
       that core, which P1 below mends, and ``signoff/long/crossings.toml`` now holds the
       crossings (``make long``; they were in CI until CI's cost was halved, see the last
       review below).
   * - D2
     - No row holds the 50% duty that the ports table promises. Comparator offset and the
       two branches' unequal switches skew the halves (49.09 to 50.44% over 30 samples).
     - medium
     - Rows of our own at 48 to 52%.
     - Period bench, rows ``duty`` (every corner) and ``duty_mismatch`` (30 samples at tt).
   * - D3
     - The extracted Cd node moves the ss_cold code toward 0, and the schematic left only
       2.5 codes of margin at each end.
     - high
     - Judged on the extracted core. It moved the kit's code to -2.62 at ss_cold, so Cd0
       went from 40 to 38 plates and the trim map now follows the drawn bank (doc/failures.rst,
       "Trim range short on the drawn core").
     - Trim bench on the extracted core, row ``trim_reach`` (2.83 at ss_cold, 60.61 at
       ff_hot in the clean-clone ``signoff run signoff/slow_ebb.toml``).
   * - D4
     - A layout slip that leaves a bank plate apart from its switch is invisible to every
       bench at the code it happens to hold.
     - medium
     - LVS on the drawn core.
     - Planted fault ``tests/faults/missing_plate_via.patch`` in ``signoff/core.toml``,
       caught by ``lvs``.

Review of the drawn core and the calibration
--------------------------------------------

This review read the changed cells, the layout picture, the model, the calibration logic, the
drift and trim scripts, the configurations and the kit's resistor models in both of its model
sets, and ran a clean-clone CI and one res_xhigh_po piece on the kit's older library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Slow transistors with low passives need code 67 and fast transistors with high
       passives code -2.4 with the kit's Rd. The FET corner sets the poly CD, which widens
       a W=0.35 res_high_po body by about 3.4% at ss and narrows it at ff, and adds to the
       passive corner there. A part from such a wafer would end its calibration 6% off with
       done high.
     - high
     - High_po at W=0.69, Cd0 as two tall plates a branch, a tenth bank bit of half a unit,
       a map built on a scan of every bank value with steps of at most 0.99%, and Rd 1.6%
       higher to centre the span. The three attempts are in ``doc/failures.rst`` ("Trim
       reach over the process spread").
     - ``signoff/long/crossings.toml`` (``make long``), row ``trim_reach`` at the four
       process-against-passives crossings and the four supply and temperature crossings
       (kit codes 0.23 to 62.66),
       and row ``search_error`` (open with its tool reason at the four process-against-passives
       crossings). Row ``trim_reach`` of ``signoff/slow_ebb.toml`` keeps the locked corners
       inside the range.
   * - P2
     - The circuit fault that moves the model was caught only by a transistor row.
     - medium
     - A second circuit fault: the two top bank bits swapped in the core's port list, which
       LVS does not see. The model's bit weights are fitted from the faulty core, so the
       search on the model meets a map that is no longer monotonic.
     - Planted fault ``tests/faults/top_bank_ports_swapped.patch``, caught by
       ``trimmed_frequency`` (6.60% at tt in ``signoff sim`` of the calibrate bench on a
       patched copy).
   * - P3
     - The datasheet promised 0.75% from -40 to 85 C at the code given, while its own
       figures show -1.17% at -40 C (ss_cold) after one calibration at 27 C.
     - medium
     - The datasheet states the accuracy at the calibration temperature and the shift after
       one calibration at 27 C at each corner, and draws the shift with the 0.75% band.
     - Drift bench (``kit_shift_*_pct``), ``doc/frequency_temperature.png`` drawn by
       ``make plots`` from the CI run.
   * - P4
     - The kit's two model sets disagree on the res_xhigh_po body tc1 (-2.47e-3 at typical in
       the combined models, -1.47e-3 in the older library, which ngspice applies there), so
       the 1 to 4.8 string keeps about +170 ppm/C on the older one.
     - medium
     - No change of the design. The drift bench prints the drift and the shifts under both
       coefficients from the same periods, and the datasheet states both as the model
       uncertainty that a later temperature trim must cover.
     - Drift bench figures ``old_ppm_per_c`` and ``old_shift_*_pct`` at every corner;
       ``tests/test_measure.py`` checks the older law against the library's own readings.
   * - P5
     - The drift bench gave 97.69 and 98.59 ppm/C at ss_cold on two runs of the same content.
     - low
     - Parallel decks in one folder rewrote the ngspice start-up file under each other. It is
       now replaced in one step, and a deck whose log lacks the kit's compatibility mode
       fails (``doc/failures.rst``, "Drift figure moved between two clean-clone runs").
     - ``tests/test_measure.py`` (start-up file never seen empty, a run without the mode
       fails); the drift figures of two CI runs.

Review of the process-spread landing
------------------------------------

This review read the changed branch and bank cells, the layout picture, the crossings
configuration and its short search, the kit-code computation, the datasheet, the README, the
open list and the CI script, and ran a clean-clone CI, the start-up waveforms at the three
corners and the crossings' kit codes under the older library's res_xhigh_po coefficient.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Under the older library's res_xhigh_po coefficient, fast transistors with high
       passives at 85 C need kit codes -1.01 and -0.94 (1.62 and 1.98 V), and slow with low
       passives at -40 C 63.49 and 63.63. The range covers the whole spread under one of the
       kit's two model sets only.
     - medium
     - Not fixed yet; it belongs with the temperature trim that has to cover the
       disagreement of the two model sets (P4). The 10 kHz string was since shortened by
       0.55% to centre the 10 kHz map between the crossings (``doc/failures.rst``, "10 kHz
       crossing moved out by the junction").
     - No run prints the kit code under the older coefficient at the crossings yet. The
       drift bench prints the older library's drift and shifts at the locked corners
       (``old_ppm_per_c``, ``old_shift_*_pct``); row ``trim_reach`` of
       ``signoff/long/crossings.toml`` holds the codes under the kit's combined models (0.51 to
       62.65 in the clean-clone CI run of the 1 kHz landing, when the crossings were in CI).
   * - L2
     - The README's opening said the timer holds 0.75% from -40 to 85 C after calibration.
     - low
     - The README now says what the datasheet says: 0.75% over supply at the temperature of
       the calibration, and up to about 1.1% of shift over temperature after one
       calibration at 27 C.
     - README opening, against the drift bench figures in the datasheet.
   * - L3
     - Thin margins at the crossings: jitter 280 ppm against 300 (fast with high passives,
       1.62 V, 85 C), start-up 1.3 periods against 2 there, trim step 0.989% against 1%.
     - low
     - No repair; no row fails. With the 1 kHz range built, ``make crossings`` gives jitter
       281 ppm and start-up 0.30 periods at fast transistors with high passives, 1.62 V, 85 C,
       and a trim step of 0.9955% at ss_cold with 85 C, where the map's step limit is
       0.995% on the bank's fit (``doc/failures.rst``, "Big bank plates leave gaps in the
       10 kHz map").
     - ``make crossings`` (``doc/crossings.md``), rows ``jitter_hot_low_supply`` and
       ``trim_step``.

Review of the 1 kHz range plan
------------------------------

This review read the specification and the plan of the 1 kHz range and worked its cases by
hand, before the range was built. Every fix below is built; the runs named are of the
extracted core with the comparator, Schmitt trigger, bias and range latch as schematics.
``make long`` runs the rows of ``signoff/long/`` outside CI, and the README records its
results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tenfold W=0.35 string carries about 2.4 pF, which lengthens the 1 kHz period by
       about 10% and, as untrimmed fixed capacitance, shrinks the bank's reach from 1.84 to
       about 1.64, below the corner spread.
     - high
     - Extension at W=0.35 (the trade of capacitance against poly CD share is in
       ``doc/failures.rst``, "Width of the 1 kHz extension"), its share measured by the
       share bench and counted as fixed capacitance, bank plates of bits 5 to 9 at 10.5 um
       for a reach of 1.95, and a second 64-entry map over the whole bank (1.771 at tt).
     - Rows ``trim_reach_1k`` and ``function_1k`` at the locked corners
       (``signoff/long/slow_ebb_1k.toml``, ``make long``), and ``trim_reach_1k`` at the
       crossings (``signoff/long/crossings_1k.toml``), which stays open in
       ``signoff/pending``: the crossings of process against passives need kit codes -0.90
       and 63.87 (``doc/failures.rst``, "1 kHz trim reach at the crossings").
       ``tests/test_trim.py`` checks every step of both maps.
   * - R2
     - At ff_hot in the 1 kHz range, 40 pA through an off switch moves a threshold held on
       1.92 pF by 10 mV in 500 us and follows VDD.
     - medium
     - Every switch on a threshold or Cd node, and the bypass, resized to leak at most 4 pA
       at ff and 85 C (``doc/failures.rst``, "Off current of the threshold switches at
       ff_hot").
     - Switch bench, row ``switch_off_1k`` at ff_hot (3.51 pA, CI), and row ``supply_1k``
       at every corner (``make long``). The bank's plate switches, outside that list, are
       printed by the same bench (``bank_branch_na``).
   * - R3
     - A range latch transparent only while en is low never opens on a supply ramp with en
       tied high, so the analog top and the logic can power up in different ranges.
     - high
     - One latch in the analog top (``cells/range_latch.spice``), transparent while en or
       ready is low, whose output range_q sets the core, the comparator and the
       calibration logic. The model latches range_1k in the same way.
     - Start-up bench: row ``range_change`` at every corner (CI; a flip of range_1k while
       the 10 kHz range runs changes nothing until en drops, then the 1 kHz range runs with
       no short or stuck half), and rows ``range_change_1k`` (the flip the other way) and
       ``startup_ramp_1k`` (``make long``). Logic bench (row ``logic_bench``, CI): cases
       ``power_up`` in each range (en tied high from the start, ready late, then a
       calibration that lands on the best code of that range), ``power_up_range_change``
       (range_1k flipped before ready, both ways), ``range_change`` (range_1k flipped during
       a calibration, both ways: range_q, the map and the period hold until en drops, then
       the logic calibrates in the new range), and the reset test in both ranges (row
       ``logic_reset``). Rows ``trimmed_frequency_1k`` and ``calibration_time_1k``. The
       planted fault ``range_divider_left_out`` was first caught by ``trimmed_frequency_1k``
       and is now aimed at ``logic_bench``, which catches it in seconds.
   * - R4
     - The extensions (about 0.15 mm2) do not fit under the MIM array.
     - medium
     - Extensions beside the array, left and right, interdigitated line by line and
       symmetric; the core is budgeted at about 0.2 mm2.
     - ``signoff/core.toml`` in CI: DRC and LVS clean, area 198,303 um2 (832.19 by
       238.29 um).
   * - R5
     - The power budget of the 1 kHz range mixed the planned comparator with the built one.
     - low
     - Budget rebuilt from the measured 10 kHz breakdown.
     - Row ``power_1k`` at tt (0.1726 uW against 0.25 uW, CI), with the planted fault
       ``range_ports_swapped`` caught by it.

Review of the 1 kHz landing
---------------------------

This review read the changed branch, comparator and range latch cells, the core's layout
around the extensions and the array, the configurations and the open list, and ran a
clean-clone CI of the landed design on another 8-core machine of the same kind, the start-up
and range-change waveforms at ss_cold and ff_hot, and the fixed ngspice reference run idle
and beside a loaded CI. K2 and K5 were carried into the drawing of every block and are built
now; K3 waits for the bank code latch of the temperature trim and stands in
``signoff/pending``; K4 is not a repair and K6 states the open rows. The figures of K2 to K6
are from the clean-clone CI run of the drawn blocks (eab2126, ``doc/ci.md``) and from one
``make long`` run on the same clone, with all five leaf blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - CI on a slower machine: 4,306 s of wall time and 28,200 s of CPU against 1,343 to
       1,565 s here, and a failure, because the trim bench at tt passed its 20-minute
       time-out and the crossings' reach bench at ss, 1.98 V, -40 C its 10 minutes. The
       same fixed ngspice run took 19 s of CPU idle and 44 s beside a loaded CI.
     - high
     - Shorter runs that measure the same figures (settled cycles past the first, a trim
       search from a one-step estimate that walks to the bracketing codes, model-fit
       segments sized from each code's period, KLU for the transients), the crossings and
       ``agreement_1k`` moved to ``make long``, the range-divider fault aimed at the logic
       bench, and every time-out at least four times its bench's longest run
       (``doc/failures.rst``, "CI past its time-outs on a slower machine").
     - ``doc/ci.md``: the clean-clone CI runs before and after, per bench and per run, with
       the reference run's CPU time beside them. The run after took 724 s of wall time and
       4,425 s of CPU (110 reference runs) against 1,567 s and 9,831 s (245) before, every
       figure the same or explained in ``doc/failures.rst`` ("Figures that moved with the
       shorter runs"), and every time-out at least four times its bench's longest run.
   * - K2
     - The range latch held only with estimated wire capacitors of 5 and 10 fF on its storage
       nodes; without them a 1 kHz run at ss_cold flipped it in one time step at a comparator
       decision.
     - high
     - The latch is drawn compact, its storage nodes x and rngb on short wires inside its
       channel between the rails, and the estimates are gone. The comparator's range lines
       now run two quiet tracks away from its output, which cut out's coupling onto rng from
       1.48 to 0.66 fF. One run of the period bench at ss_cold in the 1 kHz range, in a
       working copy during the drawing, was reported with a 130.7 us period, the range
       latch back in the 10 kHz range; its waveforms were not kept, and no run of the final
       netlists repeated it.
     - Row ``latch_hold`` (``signoff/range_latch.toml``): through a burst of 2 fF-coupled
       1 ns edges and a flip of its input, rng and rngb stay 48.17% of the supply from
       mid-rail at ss_cold (at least 25%). Every 1 kHz run of the whole circuit with
       extracted capacitance only: period, jitter, power and calibrate at the three corners
       in CI, and ``signoff/long/slow_ebb_1k.toml`` (start-up, range change, supply, drift,
       trim search) in ``make long``.
   * - K3
     - The bank changes its code under a running half-period during calibration.
     - medium
     - The bank code latch of the temperature trim.
     - Not built; ``temperature_trim`` in ``signoff/pending``.
   * - K4
     - The 10 kHz range pays for the idle extension's swing once a period.
     - low
     - Not a repair. With every block drawn and the comparator's second stage at 120 nA the
       10 kHz power is 1.282 uW at tt (1.5 uW).
     - Row ``power``.
   * - K5
     - Thin margins: duty_mismatch 48.57%, jitter_hot_low_supply 271 ppm, trim_step
       0.994%, switch_off_1k 3.51 pA; the duty 0.3 to 0.45 points below 50% at every corner.
     - medium
     - The duty's skew was split on one settled period at tt (``doc/failures.rst``, "Duty
       0.4 points below 50%"): 0.30 us of RC time in the rising branch, 0.46 us of
       comparator decision and 0.04 us of Schmitt trigger. The comparator's second stage
       now has six source units and the 1 kHz half unit is L=3, so its two decisions are
       close in time, and the Cc1 plates of both branches are 9.62 um against 9.65 um,
       which moves both thresholds about 2.7 mV low and takes up the rest. The duty is now
       49.96 to 50.00% in the 10 kHz range and 49.90 to 50.02% in the 1 kHz range, and
       48.99 to 50.82% over the 30 mismatch samples at tt. jitter_hot_low_supply is 262 ppm,
       trim_step 0.9945% and switch_off_1k 3.51 pA, unchanged in kind. The supply row moved
       the other way, from 0.105% to 0.413% at ff_hot (0.5%): a run with the earlier
       second stage gave 0.258%, so about half of the rise comes with the extraction of the
       blocks and half with the faster second stage; its cause was not traced further.
     - Rows ``duty``, ``duty_1k``, ``duty_mismatch``, ``comparator_delay`` (both
       decisions, 1.44% at ff_hot in the 1 kHz range against 1.5%), ``supply``,
       ``jitter_hot_low_supply``, ``trim_step`` and ``switch_off_1k``.
   * - K6
     - The open rows are true.
     - low
     - No repair: raw drift 396 to 409 ppm/C (ngspice's xhigh body without its
       coefficient), the crossings' search on ngspice's Rd, and the 1 kHz crossings' reach.
     - ``signoff/pending``, rows ``drift``, ``search_error`` and ``trim_reach_1k`` of
       ``make long``.

Calibration error in the datasheet
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A part can land anywhere between two codes, further off than the 0.23% and 0.43%
       quoted.
     - medium
     - Bound stated, half the largest step plus one count in 1600 (0.56%), recalibration
       after 6 C.
     - Row ``trim_step``.

What the drawing of the leaf blocks changed
-------------------------------------------

Drawing the comparator, the Schmitt trigger, the bias and the range latch changed these parts
of the design. ``doc/failures.rst`` ("Drawing the comparator, Schmitt trigger, bias and range
latch", "Duty 0.4 points below 50%") has the runs behind each.

- Comparator: the mirror devices are two W=0.5 L=16 fingers each (the W/L of the former
  single L=8 device), drawn as a stack of four for a common centroid; the second stage has
  six source units instead of four and the 1 kHz half unit is L=3 instead of L=4, so the
  rising and falling decisions take about the same time; its range lines run away from its
  output. Row ``comparator_delay`` now takes the longer of the two decisions.
- Schmitt trigger: the delay line is 31 pieces of 45.8 um side by side instead of seven of
  250 um, which keeps the non-overlap gap near 95 ns at tt with the drawn wiring on the ramp.
- Bias: XMN2 is eight W=4 units around XMN1, and the resistor is 94 pieces of 68.525 um,
  which keeps the unit current at 21.04 nA at tt with each piece's heads.
- Range latch: the estimated 5 and 10 fF wire loads are gone (K2).
- Core: the Cc1 plates of both branches are 9.62 um against 9.65 um for Cc2, which centres
  the duty (K5).
- The analog top keeps only the estimated loads of the four wires between blocks, and every
  whole-circuit row is judged with all five blocks extracted. The model is refitted from the
  extracted blocks (``make model-params``).
