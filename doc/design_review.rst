Design review
=============

The plan was reviewed by reading and arithmetic before any circuit was drawn,
and again later by a second reading of the plan and the specification. Each
finding below has a failing case, a fix and the test or run that covers it.
Where that test is not built yet, the table says so, and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - A single tuning PMOS carrying the whole ring current sits near
       threshold at 0.10 to 0.35 V of gate drive, so K_VCO reaches 20 to
       50 GHz/V and the loop, spur and jitter all fail.
     - A fixed PMOS source carries 85 to 90% of the ring current. The tuning
       PMOS carries the rest, which sets K_VCO/f near 0.9 /V.
     - Ring bench prints ``kvco_per_v`` at vmid. The model bench measures
       K_VCO with the loop's seed for rows ``phase_margin`` and
       ``loop_bandwidth``.
   * - DR-2
     - serious
     - With the feed-forward path on, the high-pass branch and R(s) cost about
       16 degrees at crossover, leaving 51 degrees at the slow corner.
     - The 3 MHz figure is read as the closed-loop bandwidth, so the crossover
       is near 1.9 MHz. I_CP = 16 uA tracks 1/R and C1 = 60 pF.
     - Rows ``phase_margin`` and ``loop_bandwidth`` of the model bench, every
       ratio and corner.
   * - DR-3
     - serious
     - During band search the pump kept running into the held node, and vmid
       was a tap of the vl0 string, so vc, vl0 and vl collapsed before the
       first count.
     - ``hold`` keeps the PFD in reset. vmid has its own branch and a buffer
       that sources and sinks 50 uA. The sequencer waits before the first
       count.
     - Hold bench (``make hold``) from vc = 0 and 0.6 V at ss and ff over 20
       seeds. Logic bench cases ``cold_start`` and ``cold_start_high``.
   * - DR-4
     - serious
     - R_HF returned to the 55 kOhm vl0 node, so f_HF fell to 2.9 MHz, the
       notch moved to 45 MHz and R_L0's noise reached vl.
     - vl0 is bypassed by at least 40 pF, so it is an AC ground for R_HF.
     - The ff bench prints the measured ``fhf_mhz``. Row ``cancellation``.
   * - DR-5
     - serious
     - The search decided at vmid while the range rows were judged at the
       window edges, and an 8% band step left vc outside the window.
     - A bank with its largest step at most 4%, seven bits since the bank
       span was set. The search keeps the nearer of the final code and its
       neighbour.
     - Ring bench prints ``max_step_pct`` and the end bands at vmid. Row
       ``search_margin`` of the model bench. Logic bench cases
       ``end_out_1pct``, ``end_out_3pct`` and ``end_in_3pct``.
   * - DR-6
     - serious
     - R_HF's far end moved between vl0 and ground with ff_en, so toggling the
       mode while locked stepped ffx by 0.55 V.
     - R_HF stays on vl0 in both modes. With ff_en low, the regulator's input
       switches from ffx to vl0.
     - The ff bench toggles ff_en and prints ``toggle_vc_mv`` and
       ``toggle_vl_mv``.
   * - DR-7
     - serious
     - A lock detector that compares counts reads a loop that slips a cycle
       every microsecond as locked.
     - A running reference-minus-feedback edge difference flags loss of lock.
     - Logic bench cases ``drift_1pct`` and ``drift_3pct``, with the ring 1%
       and 3% beyond the pump's reach.
   * - DR-8
     - serious
     - Presetting vc from mismatch-free benches left a 1 to 3% frequency error
       in the loop run, which then took an hour a corner.
     - The loop bench presets vc and the C1 node from two open-loop runs of
       the same netlist and seed, then applies a 50 ps phase step.
     - The loop bench prints ``preset_error_pct`` and ``cpu_s``. Rows
       ``lock_typical`` and ``lock``.
   * - DR-9
     - serious
     - A cascode pump at 0.665 V and 105 C has about 90 mV per device at the
       edges of a 0.20 to 0.45 V window, so up and down currents part by more
       than 5%.
     - The control window is 0.26 to 0.39 V, and range, overlap and search
       margin are judged over it.
     - Row ``cp_window`` of the cp bench, every corner. The ring bench uses the
       same window edges.
   * - DR-10
     - minor
     - R_HF's noise reaches vl through the regulator with the feed-forward
       path on, about 1.4 ps.
     - Budgeted at first. The noise bench measured 3.52 ps at ss
       (development run of commit a3922fc, lost before it landed), and C_HF went to 1.2 pF with R_HF
       at 9.1 kohm, which left 2.79 ps at the same f_HF (CI run of commit
       0b0e66a).
     - Noise bench ``rj_r_hf_ps`` and ``share_r_hf_pct`` with the path on,
       every corner; row ``jitter``.
   * - DR-11
     - minor
     - clkout carried every trial frequency of the band search.
     - obuf has an ``oe`` input and holds its output low until lock.
     - Logic bench case ``oe_before_lock``.
   * - DR-12
     - serious
     - With C1 = 100 pF the R1·C1 tail made lock to 5 ps take over 4 us.
     - C1 = 60 pF, and the divider restarts on a reference edge when hold is
       released.
     - Row ``lock_time`` of the model bench, every ratio and corner. The
       settling run's figure is row ``lock``.

Second review
-------------

These cases were found by reading the plan and the specification, without
simulation. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - serious
     - vl0 settled with a 2.2 us time constant (2.8 us at ss), but the
       sequencer waits only 3 us, so the first count of the band search runs
       with vl0 near 0.41 V, a wrong top bit is kept, and the search ends
       about 10% fast on a code that is not an end code.
     - vl0 is now a divider of the supply (see the changes below), whose
       time constant is 0.47 us at tt and 0.60 us at ss. The sequencer must
       still wait five vl0 time constants at ss (3 us) before the first
       count, and the hold bench must start with ``en`` low and vl0 at 0 V.
     - The hold bench gives 3.41 us at ss (vl within 2 mV) and 2.10 us at
       ff. The sequencer's wait (``SETTLE_CYCLES``) is 2000 reference cycles,
       20 us. Logic bench case ``cold_start``.
   * - SR-2
     - serious
     - With the ring 1% slow at an end code, every 64-cycle window counts 63
       or 64, so lock is declared and ``oe`` opens on a clock 1% off.
     - Lock needs the edge difference constant across all four windows
       together, and loss of lock soon after the single end-code attempt sets
       cal_fail.
     - Logic bench cases ``end_out_1pct`` and ``end_early_lol``.
   * - SR-3
     - serious
     - A single cycle slip leaves the running edge difference at 1, below the
       threshold of 2, so lock stays asserted after clkout lost 32 cycles.
     - Sample the Gray count on the reference's falling edge, away from the
       aligned edges, and flag a change of one.
     - Logic bench cases ``slip_ahead`` and ``slip_behind``. The planted
       fault ``logic_lol_threshold`` restores the threshold of 2, and the
       bench fails.
   * - SR-4
     - serious
     - A fixed ring source biased from vl alone drifts with temperature, so a
       band chosen at -40 C needs vc outside the window at 105 C.
     - The fixed source now takes its current from ibias through a PMOS diode
       referred to vl and bypassed to it, which adds ``ibias`` to the vco's
       ports. This does not fix the case: the current is flat, but the ring's
       own supply node falls with temperature, so the ring still speeds up.
     - Still open. A development deck at tt without mismatch, run outside CI
       on the ring before its band re-centring, gave 3.18 GHz at -40 C,
       3.73 GHz at 25 C and 4.63 GHz at 105 C at vmid in one band, 46% over
       the range, far beyond the control window. Row ``ramp_margin`` of the
       model bench ramps the die both ways after calibration, and fails.
       Listed in the pending list.

Changes since the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CH-1
     - serious
     - vl0 was ibias copied through an NMOS and a PMOS mirror into R_L0. Under
       20 mV per-device offsets with the loop's seed, the loop bench's first
       open-loop run at tt showed vl0 at 0.29 V and the ring at 0.44 GHz in
       band 32. The same scheme gave vmid
       tens of millivolts of error.
     - vl0 and vmid are dividers of the supply, exact under mismatch. vl now
       follows the supply (0.5225 V at ss, 0.5775 V at ff), which the band
       search and the loop absorb, and the 40 pF bypass keeps vl0 an AC
       ground above a few hundred kHz.
     - Ring bench range rows at every corner. Loop bench at tt with the seed.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches and
logs, by two development runs of the ring bench's deck and by the pump bench
at two crossings. Nothing here eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LR-1
     - serious
     - The loop never came within 5 ps in its 500 ns run, because the preset
       was measured while the bank nodes still settled and the R1·C1 tail
       needs about 1 us. A full settle costs over two hours a corner.
     - The two-run fallback at every corner. A settling run with the phase
       detector, pump, filter and regulator on transistors and the ring and
       dividers fitted to the loop's own open-loop runs lasts four R1·C1.
       Ten cycles of the whole transistor loop then start from its state,
       with vc trimmed to the whole deck's own ring and the first edge
       predicted by a run of that deck from the same start. Open-loop runs
       measure after 60 ns, at the transistor cycles' step.
     - Rows ``lock_typical``, ``lock``, ``lock_count`` and
       ``lock_correction`` of the loop bench. ``make loop-long`` runs the
       whole transistor settle at tt.
   * - LR-2
     - serious
     - The lock figure was the spread of the last 20 cycles, which a slow
       tail keeps small while it is still several picoseconds out.
     - ``lock_error_ps`` is the largest distance from the settled value, which
       a fit of the tail gives. A record that has not reached its tail
       extrapolates far and fails.
     - Unit tests ``test_lock_error_fails_a_tail_still_out`` and
       ``test_lock_error_passes_a_settled_offset``.
   * - LR-3
     - serious
     - The pump row was judged on nominal devices (0.5 to 1.3%), while the
       bench's seed gave up to 5.0%.
     - The row takes the seeded figure. The sink copies the source's current
       onto a held gate between pulses, so both sides share one set of
       offsets.
     - Row ``cp_window`` with the seed at every corner. The nominal figure is
       printed as ``mismatch_nominal_pct``.
   * - LR-4
     - serious
     - The spur figures came from loops that had not settled.
     - The spur comes from the five transistor cycles that start in lock,
       with a cubic trend removed. The bench gives no spur figure where those
       cycles move more than 5 ps from the settled error.
     - Rows ``spur``, ``spur_stretch`` and ``spur_every_corner``. Unit test
       ``test_spur_with_trend_removed``.
   * - LR-5
     - serious
     - No bench measured the regulator. An AC run gave f_LDO of 1.0, 0.58 and
       1.74 GHz at tt, ss and ff, so the notch moved off 100 MHz.
     - The pair's tail copies a beta multiplier, so gm follows 1/R and f_LDO
       follows 1/RC like f_HF. The fixed ring source drops less on its
       resistor and is split. Its drain still passes part of vl's ripple.
     - ff bench prints ``fldo_mhz`` and ``ldo_pm_deg`` with the ring
       oscillating, and at tt the cancellation from 50 to 200 MHz. Rows
       ``cancellation_typical`` and ``cancellation``.
   * - LR-6
     - serious
     - The vmid buffer and the regulator's pair were single devices with
       about 30 mV of offset, and every bench searched at 0.325 V.
     - The buffer's pair has 24 instances a side and its mirror 12, and the
       regulator's pair and load six each. Every bench searches at the
       filter's own vmid. vmid stays a supply divider centred at tt, so it
       sits at 0.309 V at ss and 0.341 V at ff.
     - Hold bench (``make hold``): buffer offset 8.5 mV rms at ss and 8.0 mV
       at ff over 20 seeds. Row ``search_margin``.
   * - LR-7
     - serious
     - The prescaler had no reset, so each release started anywhere within
       four ring periods, and a release in the counter's setup window loaded
       some bits and counted others.
     - divrstb resets the prescaler through two retiming flops, and the
       counter is released on ck4.
     - Ring bench releases divrstb at 20 phases across one ck4 period and
       counts every ratio after each (``divider_errors``). The loop bench
       prints ``predicted_first_fb_error_ps``.
   * - LR-8
     - serious
     - At a fixed band the ring speeds up about 50% from -40 to 105 C against
       a window worth about 12%, so a part calibrated cold loses lock as it
       warms.
     - Not fixed yet. The fixed source needs a temperature-compensated
       current.
     - Row ``ramp_margin`` of the model bench, both ramps at every corner.
       Listed in the pending list.
   * - LR-9
     - minor
     - The fixed source's bias diode and mirror were single devices, so
       K_VCO/f moved with the seed.
     - Both are six instances. The model takes K_VCO from runs with the
       loop's own seed. The IP's master ibias diode is still one device,
       because the pump's and filter's mirrors are ratioed to it.
     - Rows ``loop_bandwidth`` and ``model_agreement``.
   * - LR-10
     - minor
     - The prescaler was static, not the TSPC divider the specification
       names.
     - A TSPC divide-by-4 with its dynamic nodes set by ``.ic`` in every
       bench.
     - Ring bench ``divider_errors`` at every corner.
   * - LR-11
     - serious
     - The CI run took about 50 minutes of one core for each loop bench, so a
       2-core machine would overrun the 120 minutes of CI.
     - The loop fallback, and every bench prints its CPU seconds. Not met:
       the loop bench still takes 37 to 38 minutes a corner (CI run of
       cbe13ab), most of it in the settling run's edges at a tight truncation
       tolerance, where every looser setting tried either stopped on its time
       step or saved at most a fifth of the points (see the design failures),
       and in the ten transistor cycles.
     - The README's table of CPU time per bench and corner. Listed in the
       pending list.

Review of the loop over corners
-------------------------------

The loop that locked at tt, ss and ff with the two-run fallback was reviewed
by reading its netlists, benches and logs, by a clean clone's CI run and by
open-loop runs of the ring and regulator at -40, 25 and 105 C. A second
reading worked the plan's change for temperature and range through its cases
(TR-1 to TR-7). Nothing here eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LR-12
     - serious
     - At a fixed band and vc the ring sped up 43% from -40 to 105 C (tt,
       band 16, vmid, nominal devices), against a control window of about
       +-5.6% around vmid, so a part calibrated at one end lost lock within
       about 10 C. Row ``ramp_margin`` read -310, -275 and -345 mV.
     - The fixed source takes a temperature-falling share (twelve times a
       threshold-referenced current less twelve ibias copies), and the
       centring path ``center`` holds vc at vmid after lock through an extra
       current set by vt. In the model bench's runs with the loop's seed the
       drift from -40 to 105 C at vt0 fell to 7.7% at tt, 12.9% at ss and
       6.5% at ff, with K_vt of 3.6 to 5.5 GHz/V. K_VCO/f still rises from
       about 1.0 /V at -40 C to 1.4 /V at 105 C, because the tuning
       transconductance does not follow the fixed current. A triode share
       in the tuning degeneration flattened it but cut the search margin
       at ss, and was put back (Design failures).
     - Rows ``ramp_margin`` and ``ramp_pm_deg`` (model, both ramps, every
       corner and ratio, centring path on). Logic bench cases
       ``ramp_cold_hot`` and ``ramp_hot_cold`` on the tt, ss and ff sets.
   * - LR-13
     - serious
     - The search needs each target at vmid at any calibration temperature,
       while the range rows are judged at the window edges. At ff and
       N = 16 the slowest band ran 14% fast at vmid.
     - A seven-bit bank, 5.5 fF a unit on 70 fF fixed, with the span judged
       at vmid on the ring bench's and the loop bench's seeds. At ss and
       -40 C band 0 gives 3.423 GHz at vmid on the loop's seed, and at ff
       and 105 C band 127 gives 1.397 GHz on the ring bench's seed, against
       3.264 and 1.569 GHz. The largest step at ss and -40 C is 2.70%
       (``make crossings``, runs of commit 7d5e460). Cold at the low supply
       the overlap still misses (pending list, ``crossing_overlap_cold``).
     - Project rows ``bank_fast_end`` (ss), ``bank_slow_end`` (ff) and
       ``band_step`` of the ring bench; rows ``search_margin``,
       ``loop_bandwidth``, ``lock_time`` and ``ramp_margin`` at every ratio;
       ``make crossings`` with the ring's end bands on both seeds.
   * - LR-14
     - serious
     - The ring followed vl beyond vl - vc, through the fixed source's drain
       and its bias mirror. Cancellation at ss was 9.66 dB, and the phase
       margin it cost was bought back by raising f_HF to 18.7 MHz at tt.
     - The fixed source is cascoded, and every sink of its bias diode is
       summed at the source of one NMOS cascode. Cancellation rose to 23 dB
       at tt and 24 dB at ss. The ring's vl gain beyond vl - vc is still over
       10% of its vc gain at DC and, with vt at its upper end, at 100 MHz,
       because the fixed source has about 0.12 V of drain voltage left.
     - ff bench prints ``vl_gain_dc_pct_vt*`` and ``vl_gain_100mhz_pct_vt*``
       with vt at 0.15 and 0.5 V. Rows ``cancellation``,
       ``cancellation_typical`` and ``phase_margin``. The 10% budget is
       listed in the pending list as ``ring_vl_path``. R_HF is back at
       13.6 kOhm, f_HF 14.3 MHz at tt, where the model gives 56.5° at ss
       (model bench, development run of commit 5944e73).
   * - LR-15
     - serious
     - The CI runs since the first loop took 52 to 82 minutes on 8 cores and
       171 to 204 CPU-minutes against the 150 planned, so a 2-core machine
       would pass the 120-minute limit.
     - Not met. The README keeps the CPU time of every bench and corner.
     - Pending item ``cpu_budget``.
   * - LR-16
     - minor
     - The real-number models ran on the architecture's nominal values, so
       the logic bench never saw ss or ff behaviour.
     - Parameter sets for tt, ss and ff are generated by
       ``rtl/models/write_params.py`` from recorded model-bench runs, and the
       logic bench runs every case on each. The model bench prints the
       committed set's largest deviation from its own figures.
     - Logic bench ``parameter_sets``; model bench ``params_deviation_pct``.
   * - LR-17
     - minor
     - The spur figure has no stated floor, and at tt the five locked
       cycles drifted, so no spur was given.
     - The loop bench fits the tone-free frequency 1.4 f_ref together with
       f_ref over the same five locked periods and prints it as
       ``spur_floor_dbc`` beside ``spur_dbc``.
     - Loop bench ``spur_floor_dbc``, every corner; unit tests of
       ``spur_floor_dbc`` on clocks with known tones.
   * - LR-18
     - minor
     - vc carries 6.5 mV peak to peak at the ring frequency through the
       tuning gate's capacitance.
     - None needed for the rows.
     - Not covered: the noise bench's impulse-sensitivity runs hold vc at
       its DC value, so they leave this ripple out.
   * - LR-19
     - minor
     - A nominal-device review crossing at ss, -40 °C and 0.665 V, with vc
       half a band step above vmid, cancelled under 6 dB.
     - The datasheet's spur sentence names the vmid condition.
     - Not covered by a bench.
   * - TR-1
     - serious
     - A 5.5% band step leaves 1.8 to 2.3% of overlap and a 3.06 us lock at
       ss.
     - The largest step stays at or under 4%, now about 2.7% at ss with the
       seventh bit.
     - Rows ``band_overlap``, ``lock_time`` and ``band_step``.
   * - TR-2
     - serious
     - ``center``'s own offset sets where vc locks. Six instances a side
       would leave 16 mV (1 sigma) and park vc at the window's floor at ss
       at 3 sigma.
     - The input pair of ``center`` is split into 40 instances a side and
       each load mirror into 12 or 18, with 60 and 150 mV of source
       degeneration in the NMOS mirrors. Over 20 seeds the offset is 22.4,
       22.8 and 22.3 mV at 3 sigma (tt, ss, ff; model bench, development
       runs of commit 47a3823), inside the architecture's 25 mV.
     - Model bench ``center_offset_mv`` and its 3-sigma figure over 20
       seeds. With vt forced, the sweep reads the net current into vt, so
       the figure at ss includes the leakage onto C_T at 105 C.
   * - TR-3
     - serious
     - Each plain sink on the bias diode's node adds drain conductance to
       the ring's vl gain.
     - All sinks meet at the source of one NMOS cascode under the diode.
     - ff bench's DC vl gain with vt at both ends.
   * - TR-4
     - serious
     - With committed ``center`` figures, doubling C_T in the netlist would
       halve its bandwidth while every row still passed.
     - The model bench measures ``center`` in its own block runs at each
       corner. The committed sets serve the logic bench only.
     - Planted fault on ``center``'s C_T, which must fail a centring row.
   * - TR-5
     - serious
     - The plan's 150 CPU-minutes were already exceeded.
     - The README's CPU table. The target stays, listed while missed.
     - Pending item ``cpu_budget``.
   * - TR-6
     - minor
     - Along a ramp the centring path moves the ring current by up to about
       15%, so K_VCO/f moves with it.
     - The model reports the worst phase margin along the ramps.
     - Row ``ramp_pm_deg``.
   * - TR-7
     - minor
     - A part calibrated hot on a slow band and cooled could run out of
       centring range while STATUS still read locked.
     - vt within 50 mV of either end raises ``range_flag``, which the
       sequencer treats as loss of lock.
     - Logic bench cases ``range_low`` and ``range_high``.

Review of the centring path
---------------------------

The design with the centring path was reviewed by reading its netlists,
benches and logs, by a clean clone's CI run, by open-loop runs of the ring
and regulator over twelve seeds of the review's own, and by the loop model on
that run's block figures. A second reading worked the change of plan through
its cases (CR-R1 to CR-R5). Where a fix is not complete, the table says what
is still open, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CR-1
     - serious
     - The temperature-falling share was twelve reference currents less
       twelve ibias copies, so the ring spread 20.9% (1 sigma) over the
       review's twelve seeds with the vco drawn and 23.0% with the regulator
       too.
     - A leaf block ``bias`` sums a threshold share, which reaches the sum
       diode through no mirror, and a steered vt share, and copies the sum
       to the ring and the pump. No share is a difference of currents. The
       ring still spreads about 10% (open, three recorded attempts).
     - Project row ``ring_spread`` (ring bench ``spread_pct``, twelve named
       seeds with the regulator, bias block and vco drawn, every corner).
   * - CR-2
     - serious
     - K_VCO/f goes as g_t / I_ring while I_CP followed ibias, so the
       bandwidth ran from 2.31 to 4.45 MHz.
     - The pump's 4:1 mirror takes the bias block's copy of the ring's sum
       after its filter, with its cascode gates and keeper biased from it.
       The model lets I_CP follow the copy over temperature and vt.
     - Row ``loop_bandwidth`` at every ratio; model bench
       ``ramp_bw_min_mhz`` and ``ramp_bw_max_mhz`` along both ramps; row
       ``pump_current`` and its planted fault ``cp_mirror_ratio``.
   * - CR-3
     - minor
     - The model bench's f_LDO came from an AC analysis at the ring's static
       operating point and disagreed with the ff bench's by 30 to 40%.
     - The model takes f_LDO from tones with the ring oscillating, the ff
       bench's method. The two benches then still differed, because they use
       different seeds and the regulator's own offsets spread f_LDO by about
       42%. The regulator's bias was degenerated and split, and then its
       input pair degenerated, which cut that to 3.4% at tt. The two
       figures still differ by about 8%, and ss on the loop's seed and ff on
       nominal devices lie outside 700 MHz +-30%. A third attempt traced the
       gap to the regulator's input offset acting through a pass stage whose
       gain at 600 MHz is only 2.5 to 6.5, and found no transistor change
       that narrowed it (open, three recorded attempts).
     - Model bench ``fldo_mhz`` and ``fldo_static_mhz`` beside the ff bench's
       ``fldo_mhz``; model bench ``ff_residual_db`` beside the ff bench's
       ``cancel_db``.
   * - CR-4
     - serious
     - An end band whose target lies about 1% past the window edge could
       declare lock with vc outside the window.
     - A window comparator in ``center``; the sequencer refuses lock while
       it is high and treats it as loss of lock once locked. Three attempts
       missed (trips spreading 10 to 15 mV at 1 sigma with seeds stuck high,
       then operating points lost at ss and ff, then a loop seed whose low
       trip lay 13.5 to 15.5 mV inside the edge, so the 1%-inside case found
       no lock), so the comparator is not in the design and the item stays
       open.
     - Not covered yet. The logic bench cases ``end_out_1pct`` and
       ``end_out_slow`` as first written are the test, on all three sets in
       both simulators; today they take their 1% from the end of the pump's
       headroom.
   * - CR-5
     - minor
     - At ff the ten transistor cycles drifted 4.19 ps a cycle after both
       trims, so no spur was given there.
     - The drift came from the start state. The preset left isum to the
       operating point and set vc at C1, although the ring's gate charge
       holds vc up to 2 mV off it, and added the settled ffx offset to an
       open-ring ffx that already carried it. The whole deck now starts
       from the preset run's last state, isum included, with the ring's
       instant offsets on vc and ffx, and the fixed source's gates sit
       behind the ring's 10 kHz filter. At ss the cycles then stay within
       3.25 ps (spur -74.8 dBc, development run of commit ff3413a).
     - Loop bench ``largest_from_settled_ps`` and ``spur_dbc`` at every corner.
   * - CR-R1
     - serious
     - A vt share that only adds current reaches about -15% at its lower
       flag, where slowing the ring 20% needs about 27% less current.
     - The vt share is a PMOS pair that steers a copy of a quarter of the sum
       between the sum and ground about vt0, so it adds and removes current.
       The threshold share carries about 88% of the sum.
     - Ring bench ``drift_pct`` and the reach up and down at -40 and 105 C
       with vt at vt0 and both flags, and ``reach_margin_pct``.
   * - CR-R2
     - serious
     - The reference's thermal noise and the weak-inversion mirrors reached
       the ring unfiltered, about 15 to 17 ps rms through the loop.
     - A 50 kHz low-pass on the bias block's output gates, with the pump's
       copy taken after it, left the output units' own noise above the
       crossover. The ring's fixed source therefore takes its gates through
       a 10 kHz filter of 80 kohm and 200 pF to vl, shorted while hold is
       high so that the band search counts a settled ring.
     - Model bench ``bias_noise_per_rthz`` and ``bias_jitter_ps`` from a
       ``.noise`` run of the bias block and the ring, read at the fixed
       source's gate.
   * - CR-R3
     - serious
     - Equal bandwidth alone leaves lock at ss over 3 us, because band 0's
       residual is 22 mV from vmid.
     - With I_CP following the ring, ss locks in band 1 and its worst ratio
       in 2.73 us. With every band moved so that the target lies half a band
       step (2%) either side of vmid, the loop model on the ss set gives 2.99
       and 2.96 us (development run on the set from commit 511f4e1), under 3
       us with little to spare. With the regulator's degenerated pair the
       lock from band 1 took 3.03 us, so C1 came down to 54 pF, which the
       loop model puts at 2.67 us with 60.5 degrees of margin.
     - Rows ``lock_time`` and ``phase_margin`` at ss, every ratio.
   * - CR-R4
     - serious
     - No count threshold separates a lockable end band from one that is
       not, since the pull to the edge is 4.3 to 6.9% with about 1.2% of
       buffer offset a sigma.
     - The reach itself is to be tested by the window comparator, which is
       not in the design yet.
     - Not covered yet: logic bench cases with the end band 1% inside the
       edge beside the end-out cases as first written.
   * - CR-R5
     - serious
     - With I_CP copied from the ring it moves about 1.6 times over
       temperature, and a pump sized for 16 uA leaves saturation at the top.
     - The pump is sized for 11 to 25 uA, with its cascode gates and keeper
       biased from the copied current.
     - The cp bench takes its current from ``bias`` and also runs at 0.665 V
       and -40 C with vt at its upper flag and at 105 C with vt at its lower
       flag; row ``cp_window`` is the worst of the three.

Review of the bias block
------------------------

The design with the bias block (commit 2fc30aa) was reviewed by reading its
netlists, benches and logs, by a clean clone's CI run of that commit with an
empty HOME (75 minutes on 8 cores, 276 user-minutes), from which the failing
cases' figures come unless a row says otherwise, by ring runs over the
twelve spread seeds with one device group drawn at a time, and by open-loop
duty runs of the regulator, bias, vco and output buffer over twenty seeds of
the review's own at each corner. A second reading worked the change of plan
for the CI's length through its cases (BB-R1 to BB-R5). Where an item is not
covered yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - BB-1
     - serious
     - The CI run's length was set by two chains rather than by the machine,
       at 3.7 cores on average. The loop bench took 2,122, 2,034 and 2,333
       CPU-s at tt, ss and ff in series, and the faults' phase, which starts
       after the last bench, was 30 minutes long because the C_T fault reran
       the model bench at every corner in two waves. On a 2-core machine the
       run's 276 CPU-minutes cannot finish inside CI's 120.
     - The loop bench runs its settling branch and its transistor branch side
       by side after one search and one set of fits (BB-R1 to BB-R5). The
       model bench is cut to at most 6 minutes a corner. Budgets: CI at most
       45 minutes on 8 cores, the benches' phase at most 32 and the faults'
       at most 12.
     - The CI run of commit 09ab37c took 40.6 minutes on 8 cores, the
       benches' phase 31.7 and the faults' 8.2, and the whole sign-off run
       270 CPU-minutes, which stays listed as ``cpu_budget``. The README's
       CPU table comes from that run.
   * - BB-2
     - serious
     - The ring spreads by 10.01% (1 sigma) at tt over twelve seeds. The four
       mirror halves that set the ring's current run in weak inversion, and
       their source resistors divide the offsets only about four times.
     - No single group carries it. 5% needs about four times the instances
       in the four mirror halves and the reference, and the smaller shares
       halved. This waits until the specification stands.
     - Row ``ring_spread`` (pending, with its reason by group).
       ``make ring-groups`` at tt (run of commit 6de5703) gave the split
       above within 0.1 point a group.
   * - BB-3
     - minor
     - The README had grown to 713 lines of datasheet, bench method and
       development notes, and neither ``make sim`` nor ``make test``
       installed the pinned Python packages on a fresh machine.
     - The README keeps what the IP is, its diagram, the two commands near
       the top, the results with their runs, the CPU table and short block
       notes. The design and bench method moved to ``doc/design.rst``. Both
       commands install ``requirements.txt`` first (``make setup``).
     - Read on a fresh clone. ``.ci/run`` calls ``make test``, the README's
       test command, and no longer installs anything itself.
   * - BB-4
     - minor
     - I_CP spans about 9.0 to 26.8 uA over the cp bench's hot and cold
       cases, not the 11 to 25 uA planned, and sits at 10.44 uA at ss
       against the pump row's 10 uA floor.
     - The range is stated as measured in ``doc/design.rst`` and in the
       pump row's text of ``signoff/tomrel.toml``. No limit changes.
     - Rows ``pump_current``, ``cp_window`` and ``loop_bandwidth``.
   * - BB-5
     - minor
     - The window comparator missed three times. Its best trip spread of
       4.8 to 7.9 mV (1 sigma) cannot separate end-band cases whose vc lies
       about 10 mV apart.
     - An auto-zeroed comparator that samples its own offset while hold is
       high, after the specification stands.
     - Not covered yet: ``end_band_headroom`` in ``signoff/pending`` names
       this route. The end-out and 1%-inside logic cases will test it in both
       simulators on the three parameter sets.
   * - BB-6
     - serious
     - The output's duty at ss sits 0.9 points low, because clkout reaches
       only 0.653 V, and twenty seeds spread it by about 1.1 points (1
       sigma), so one seed in twenty can fall outside 50 ± 4%.
     - Centre the nominal within 0.5 points at every corner and bring the
       spread to about 0.7 points (1 sigma), with more instances in the
       restorer and the last stages and full swing at the low supply.
     - Row ``duty_cycle`` on the duty bench, every corner, 20 named seeds.
       The buffer's restorer and taper were rebuilt from more instances.
   * - BB-R1
     - serious
     - Splitting the loop bench into two benches of other names would leave
       the ten rows that read ``loop`` without a figure.
     - One bench ``loop`` runs both branches as two ngspice processes side
       by side, each in its own folder with one thread, which also saves
       the second search and set of fits.
     - Rows ``spur``, ``spur_stretch``, ``spur_every_corner``, ``power``,
       ``power_every_corner``, ``lock_typical``, ``lock``, ``lock_count``,
       ``lock_correction`` and ``model_agreement`` at every corner.
   * - BB-R2
     - serious
     - The fits carry nothing of the phase detector and pump, so a lock
       point from them has no static phase offset, while the settled errors
       were -14.0, -24.2 and -9.2 ps. With the offset taken as zero the
       locked cycles would move past the 5 ps gate at ss.
     - A short charge-balance run (pfd, cp, bias and lpf on transistors, C1
       forced to the lock vc, three relative delays through the settling
       run's input stages, interpolated to zero net charge) gives the offset.
     - The loop bench prints the charge-balance offset beside the settling
       run's settled error. They agree within 0.41, 0.15 and 0.36 ps at tt,
       ss and ff (-13.59, -24.10 and -8.82 ps against -14.00, -24.25 and
       -9.18 ps, CI run of commit 09ab37c).
   * - BB-R3
     - serious
     - A chain of search, fits, preset, prediction, cycles and agreement
       would take 22 to 32 minutes a corner, over signoff's default 30-minute
       time-out, and the faults run as a pool in which the model bench's
       corners ran in two waves.
     - The agreement's block runs go on the settling branch, the chain stays
       at most 30 minutes a corner, and the bench keeps ``minutes = 120``.
     - CI wall time by phase and the CPU table in the README.
   * - BB-R4
     - serious
     - Moving ``centring_bandwidth`` to a short bench would leave no planted
       fault on a model row, and the model bench could then take ``center``
       from the committed parameter sets unseen.
     - The C_T fault stays on the model bench's row, and the model bench is
       cut instead.
     - ``center_ct_digit`` fails ``centring_bandwidth`` on the model bench.
       The fault failed it at every corner (24.9 to 71.3 kHz) in the CI run
       of commit 09ab37c,
       and read 42.2 kHz at tt in a development run of commit bb1296d.
   * - BB-R5
     - serious
     - A lock point that also set ffx and vl0 at their DC values, or
       re-solved isum, brings back starts that drifted 5.6 to 8.8 ps.
     - The lock point gives only vc, C1 and the reference phase. Every other
       net comes from the preset run's last state.
     - Locked cycles within 5 ps of their start at every corner: 1.93, 3.23
       and 1.75 ps at tt, ss and ff (CI run of commit 09ab37c).
