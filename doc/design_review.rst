Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through the requirements and the plan.
The table keeps each fault that held, the fix taken, and the test or run that covers it. "Pending" names the open
item in ``signoff/pending`` that will carry the test, because that part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The ring gain at a 0.40 V lock point is several times the first estimate and spreads about 5:1 over
       process and temperature, so a fixed pump current leaves the loop bandwidth outside 8 to 20 MHz at the
       slow-hot and fast-cold ends.
     - The loop is sized from the measured gain. The pump has a 3-bit geometric code (steps of about 1.25),
       chosen at every start by a gain calibration.
     - The vco bench prints the gain of each band at 0.40 V at both temperature ends of each corner. The
       logic bench's ``calibration_codes`` case (fast corner band 0, slow corner band 7) and the model rows
       ``loop_bw_low``, ``loop_bw_high`` and ``loop_phase_margin`` at every corner, with the codes that the
       model's cold start and calibration choose.
   * - DR2
     - serious
     - A 9 MHz crossover with the zero a factor of 4 below it gives a closed-loop bandwidth near 14 MHz, and
       the spread of pump current times ring gain then pushes it past 20 MHz.
     - Crossover 7.7 MHz with R1 2.6 kOhm, C1 40 pF and C2 1.33 pF as first values, every spread budgeted
       against a 1.9:1 window.
     - Model rows at every corner, with the regulator pole fitted by the model bench, and the unit tests of
       ``model/loop.py`` (exact second-order cases at four pump currents and gains, a factor of 2 caught).
   * - DR3
     - serious
     - With ``preset`` high the pump keeps driving ``vctrl`` through a weak switch, so the loop locks inside
       every search window and the band comparisons tie.
     - While ``preset`` is high both pump currents go to the dummy node, and both ends of R1 are driven from
       a low-impedance tap.
     - Row ``preset_hold`` of the cp bench (feedback 10 % slow, then 10 % fast) at every corner. The logic
       bench's ``target_sweep`` case (eight targets drawn over 3.0 to 4.0 GHz, most between two bands) and its
       cold starts at each corner, in a model whose pump drives both ends of R1 to the tap through the measured
       source resistance.
   * - DR4
     - serious
     - ``vreg`` follows ``vctrl`` and never exceeds 0.50 V, so a top band sized for a higher supply misses
       4.0 GHz at the slow corner.
     - The fastest band is sized for 4.4 GHz at ``vreg`` of 0.50 V at the slow corner at both temperature
       ends.
     - Row ``band_high`` at every corner, swept to -40 and 125 C. The vco bench prints the fastest band at
       0.50 V.
   * - DR5
     - serious
     - Reset is the only start state of the logic, so a transistor run meant to start from preset codes
       becomes a cold start of several microseconds.
     - A ``warm`` input sampled at reset release skips the search and calibration.
     - The logic bench's ``warm_start`` case, which also counts every reference edge with ``preset`` high or
       ``ldo_en`` low from the reset on (a warm reset now keeps the loop closed on its regulator). The lock bench
       co-simulates ``pll_ctrl`` started warm in its settling and transistor runs and prints ``ldo_en``,
       ``preset``, ``band`` and ``trim`` as the logic drove them 10 ns after the start and at the end of each.
   * - DR6
     - serious
     - A coarse count window ends the band search on an unreachable band for a few percent of targets, and
       the sequencer then hangs with no status raised.
     - A last window on the neighbouring band keeps the nearer one. Timeouts on the count's stop and on the
       lock wait set ``search_fail``.
     - The logic bench's ``target_sweep``, ``count_stop`` (``cnt_clk`` stopped during the search),
       ``unreachable_far`` and ``unreachable_near`` cases.
   * - DR7
     - minor
     - In lock ``cnt_clk`` moves within a few tens of picoseconds of the reference edge, so every start and
       stop of a count is a race.
     - The counter's start and stop are launched away from the coincident edges (see R3 below).
     - The model counts launches of the count request within 50 ps of a ``cnt_clk`` edge
       (``capture_violations``), with the divider delays of the model bench. The logic bench's
       ``locked_jitter`` case requires none in 100 locked windows with 0 to 60 ps of random edge delay.
   * - DR8
     - minor
     - The jitter shares were optimistic; the ring alone approaches the 5 ps limit at a 5 MHz flicker corner.
     - The ring is budgeted at about 1.5 mW with a 2 MHz flicker corner, at twice the minimum length.
     - ``model.rj_ps`` at every corner with the share of each source (model bench, from ``.noise`` and the
       ring's impulse sensitivity on the schematic; on febc70f 9.09, 8.02 and 9.50 ps at tt, ss and ff). The
       ring's share is 1.1 to 1.5 ps, but R1 (5.4 to 7.1 ps) and the regulator (5.5 to 6.2 ps) exceed the
       budget, so the row stays in ``signoff/pending`` (doc/attempts/random_jitter.md).
   * - DR9
     - minor
     - The whole transistor loop at 1 ps steps needs far more than the 30-minute aim of CI for each corner.
     - A settling run with the ring, buffer and dividers in the phase domain, fitted at the corner, plus ten
       reference cycles on transistors started in lock.
     - The lock bench (two runs, each figure named by its run). Run times are printed by the bench and listed
       in the README. The settling run still needs 2 ps steps, so CI took 43 minutes on 8 cores, over its
       30-minute aim.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At the slow corner the fastest band can give 3.2 GHz at the 0.40 V tap and still reach 4.0 GHz near
       0.47 V. The search judges bands at the tap, finds the target more than one band step away and sets
       ``search_fail`` for a reachable target. No binding row runs the search at the slow corner.
     - In the two end bands the one-step test is dropped and the lock timeout decides failure. Cold start at
       3.0 and 4.0 GHz is checked at every corner with the model fitted there.
     - The logic bench's ``end_band`` case (slow corner, target in band 0 at 0.47 V) and its cold starts at
       3.0 and 4.0 GHz at every corner with the model fitted there.
   * - R2
     - serious
     - The gain calibration counts against the reference, so the count difference scales with gain over
       reference frequency: 24 counts at 375 MHz and 18 at 500 MHz for one gain. That spread of 1.33:1 uses
       up most of the 1.9:1 window.
     - A register holds the reference frequency, and the count difference is scaled by it before ``trim`` is
       chosen. The loop rows use the codes that the logic selects at 375 and 500 MHz.
     - The logic bench's ``reference_scale`` case (one gain at 375 and 500 MHz, products within one trim
       step). The model rows use the codes chosen at 375, 437.5 and 500 MHz.
   * - R3
     - minor
     - Both edges of ``cnt_clk`` follow feedback edges, which the loop aligns with rising reference edges, so
       sampling on either edge of ``cnt_clk`` still races the start and stop. Locked windows can read the
       target plus or minus one, and a locked loop can report ``search_fail``.
     - Start and stop are launched from the falling edge of ``ref_clk``, half a reference cycle from both
       ``cnt_clk`` edges, and that path is constrained. The locked case of the logic bench adds random edge
       jitter.
     - The logic bench's ``locked_jitter`` case (100 locked windows at the target with seeded random delay on
       ``cnt_clk``). The constraint of the launch path in the logic's flow is not written yet
       (``count-launch-falling-edge``).
   * - R4
     - serious
     - The codes are found once at start-up. A chip that starts at -40 C and warms to 125 C keeps its band
       and trim while the ring's gain and frequency drift, so bandwidth and phase margin can leave their
       limits, and ``vctrl`` can run out of its window and lose the clock.
     - Drift is budgeted in the gain and control windows. Codes found at each temperature end are checked
       for lock range, bandwidth and phase margin at the other.
     - Partly checked: in the vco bench runs at -40 and 125 C of each process corner made while the ring was
       designed (schematic), the band chosen at one temperature end locks 3.0, 3.5 and 4.0 GHz between 0.35
       and 0.43 V at the other end, inside the control window. ``make drift`` judges lock range, bandwidth and
       phase margin of codes found at each end at the other end, in the model fitted at both temperature ends
       of every process corner. It has not been run on the final circuits (``temperature-drift``).

Review of the first loop
------------------------

The first closed loop was read against its own runs. Each entry below is a fault that those runs showed, with the
repair and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The settling run held a static phase error of 19.5 ps at typical and -45.8 ps at the slow corner. With
       ``preset`` low the tap node ``vp`` floated, and the off 96-fin tap device pulled it near ``vdd``, so
       0.2 to 0.4 V lay across the four off preset gates and up to 309 nA reached the filter at 125 C.
     - Two 4-fin switches hold ``vp`` at the pump's dummy node while ``preset`` is low, so no voltage lies
       across the off gates. The net current onto the filter is now under 0.3 nA at every corner and
       temperature end (leak bench, schematic). Without the leak, the settled error at typical was 24 ps, set by
       the charge that the pump's steering gates moved in an aligned cycle while the phase detector's
       complementary outputs skewed by 1.5 to 4 ps. The outputs now switch with their complements, and an
       aligned cycle moves -3.2 to +4.0 ps of pump current (pfd bench, schematic).
     - The leak bench (row ``pump_leak``, net current onto ``vctrl`` and ``vmid`` split by contributor, every
       corner at -40 and 125 C). The pfd bench (row ``aligned_charge`` at 0.30, 0.40 and 0.50 V). The settling
       run of the lock bench at every corner (``lock_corners``).
   * - F2
     - serious
     - The ring fit asked for an operating point of the ring, buffer and TSPC dividers, which have none, and
       stopped at the fast corner before the loop ran.
     - Every run with the ring starts from a supply ramp with ``uic``, as the loop runs do. The lock bench no
       longer fits the ring itself but takes its tuning curve from the model bench's characterisation at the
       corner.
     - The lock bench and the model bench at every corner in CI (``lock_corners``).
   * - F3
     - serious
     - CI took 160 minutes of CPU on 8 cores, most of it in settling runs held to a fixed 2 ps step by a smooth
       behavioural feedback edge, which leaves no room on a 2-core machine.
     - The settling run's feedback edge is an XSPICE oscillator event that the time step lands on, with steps
       of up to 60 ps. The bench pauses the run through ngspice's pipe mode every 8 cycles from where the loop
       model is within 5 ps of settled, and ends it once the mean error of its last 16 cycles lies within 1 ps
       of the 16 before, or at the latest after the model's settling time with a margin for the cycles that the
       transistor loop slips. The transistor run keeps a start that lands within 1 ps of the settled error
       instead of making a third short run. The ring's characterisation runs with steps of up to 4 ps and the
       lock bench's transistor runs with steps of up to 1.5 ps. The block benches were trimmed to the windows
       that their rows need.
     - The CPU seconds that the lock bench prints for each run, and the CPU of the sign-off runs that
       ``make test`` prints: 102.1 minutes in the CI run on 46e5715 (103.5 minutes for the whole ``.ci/run``,
       26.9 minutes on 8 cores), as the README records.
   * - F4
     - serious
     - The lock bench chose the band in Python and held the pump code at 3.
     - The band and pump codes of both lock-bench runs come from a cold start of ``pll_ctrl`` in its
       closed-loop model, on the parameter file that the bench's own characterisation writes at the corner.
       Both runs co-simulate ``pll_ctrl`` through ``d_cosim``, started warm with those codes on its straps, and
       the logic drives every code into the blocks and counts ``cnt``.
     - ``band`` and ``trim`` printed by the lock bench from the model's cold start, and ``logic_band``,
       ``logic_trim``, ``logic_lock`` and ``logic_lol`` as the co-simulated logic drove them; ``locked`` needs
       ``settle_logic_held`` and ``cycles_logic_held``.
   * - F5
     - serious
     - The transistor run drifted from +26.9 to -61.0 ps at typical across its judged cycles. The ring fit
       counted periods while the buffer's self-bias was still settling, 0.2 % fast.
     - A run of the transistor regulator, ring, buffer and dividers at the settled ``vctrl`` gives the fit's
       error and corrects ``vctrl`` to eight times the reference. The transistor run starts the pump's dummy and
       replica nodes and the phase detector's latches at their running levels, clears the phase detector after
       each start-up feedback edge with a single reference pulse, and corrects the filter start and the
       reference over three short runs, so that it is in lock at the aligned edge. The buffer's self-bias,
       which slowed the output by about 400 ppm over the judged cycles at typical (lock-point deck run by
       hand, schematic), is held at its settled point through the start of the lock-point runs and the
       transistor run.
     - ``lockpoint_fit_error_ppm``, ``lockpoint_buffer_offset_*_mv``, ``cycles_hold_max_ps`` and
       ``cycles_start_*`` of the lock bench. Every judged error must lie within 25 ps of the settled error for
       ``locked``, and the model agreement starts from that state (``model_agreement``).
   * - F6
     - serious
     - The reset delay of two inverter chains spanned 26.9 to 49.6 ps over corners, and the chain slowed at
       125 C while the pump switches do not.
     - The rising edge of the reset chain passes an NMOS with its gate at ``vdd``, which slows with threshold
       as the pump's NMOS switches do. The delay is 23.3 to 42.6 ps and exceeds the slower switch turn-on by
       1.64 times or more (pfd bench, schematic).
     - Rows ``reset_delay``, ``reset_margin``, ``dead_zone`` and ``pfd_alignment`` of the pfd bench at every
       corner at -40 and 125 C.
   * - F7
     - serious
     - The regulator rows were judged at ``vin`` 0.40 V alone. At the slow corner the bandwidth at 0.30 V had
       no margin, and the supply tones never reached the 0.50 V point, where the pass device has least
       headroom.
     - The control and supply tones and the supply step run at 0.30, 0.40 and 0.50 V, and each row takes the
       worst point. The output capacitor went from 25 to 15 pF, which raises the 0.30 V bandwidth at the slow
       corner from 82 to 132 MHz (ldo bench, schematic) with the three poles still real for k above about
       0.27 (a linearised model of the regulator, not a bench).
     - Rows ``reg_bandwidth``, ``reg_peaking`` and ``reg_supply_rejection`` at every corner.
   * - F8
     - minor
     - The pfd, div2, buf, iref and cp_currents benches had no row, so CI never ran them.
     - Each has rows of the project's own.
     - Rows ``reset_delay``, ``reset_margin``, ``dead_zone``, ``pfd_alignment`` (pfd), ``div2_speed``,
       ``div2_state`` (div2), ``buf_swing``, ``buf_duty`` (buf), ``iref_startup``, ``iref_pump_current``
       (iref), ``pump_mismatch``, ``pump_code_span``, ``pump_code_step`` (cp_currents).

Review of the calibration
-------------------------

The landed design was read a second time against its netlists, with a seeded mismatch run of the pump, and the
revised calibration was worked through by arithmetic at the slow and fast corners. Each entry gives the fault, the
repair and the bench, test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - Under the specification's mismatch the pump current at code 4 spread with a sigma near 33 %, through five
       mirror pairs in weak inversion, and the calibration counted the ring's gain alone, so it never saw it.
     - The calibration measures pump current times (R1 + Rtap) times ring gain with the pump's own output
       currents, in a hold mode of the pump (``cal``) and with the phase detector's inputs held.
     - Bench ``pump_mismatch`` (25 fixed seeds at every corner), which also runs the loop model for every sample
       with the code that the logic's rule picks from its own counts (``samples_bw_min_mhz`` and the like,
       ``samples``). Over the samples the bandwidth still leaves 8 to 20 MHz at typical and fast, because the
       code-4 current spreads by up to 115 %, so this part is open in ``signoff/pending``
       (``loop-over-pump-samples``); the rows judge the nominal die.
   * - C2
     - serious
     - The taps are a divider of the supply, 0.117, 0.110 and 0.123 V apart at typical, slow and fast, against
       the 0.120 V that the logic assumed, and the Python stand-in used the measured spacing, so it was not the
       logic's rule.
     - The calibration no longer uses the taps' spacing. The stand-in applies the logic's integer rule.
     - ``tests/test_codes.py`` compares the stand-in with the logic's model for every band at one reference
       on each of the three corner parameter files and lists each count-quantisation difference. Logic bench cases
       ``calibration_codes``, ``calibration_pump`` and ``calibration_weak_down``.
   * - C3
     - serious
     - The model's regulator had unity gain and one pole at 0.40 V, where the ldo bench gives a gain of 0.85 to
       0.93 at 0.50 V and a lower bandwidth at 0.30 V.
     - The model bench measures the regulator at 0.30, 0.40 and 0.50 V, and the loop model interpolates its DC
       map, gain and poles at each lock point. The logic's regulator model follows the same DC map.
     - Model rows at every corner. ``tests/test_loop.py`` checks the interpolation and that a halved or doubled
       pole moves both ``open_loop`` and ``settle`` against hand-computed values.
   * - C4
     - serious
     - ``agree_pct`` over ten cycles passed a model with 0.55 to 1.2 times the transistors' loop gain.
     - The figure is the larger of the step comparison and the distance from 1 of the loop-gain scale that best
       fits the ten transistor cycles.
     - Row ``model_agreement`` at every corner. ``tests/test_agreement.py`` shows 0.6 and 1.6 times the gain
       failing.
   * - C5
     - serious
     - Codes found at 125 C and judged at -40 C left the loop bandwidth at 20.1 to 21.3 MHz in 4 of 18 cases.
     - The calibration now measures the pump current, and the pump's bias branch was made mostly PTAT, so the pump
       current rises about 1.6 times from -40 to 125 C against the ring gain's fall of about 1.4 at a fixed
       voltage. Still 4 of 18 cases miss, at 20.1 to 21.3 MHz: a band found at 125 C locks higher up its curve at
       -40 C, where its gain is larger (doc/attempts/temperature_drift.md).
     - ``make drift`` (doc/drift.md), open in ``signoff/pending``.
   * - C6
     - serious
     - The random up/down mismatch reached 48 % (median 14 %) through half-size replicas.
     - Not fixed. The worst of 25 samples is 97 to 117 % and 117 to 132 ps, because the replica loop that slaves
       the up current to the down current does not hold under these offsets. Output devices at 16 and 32 times
       the fins reached 16 to 20 % but cost the phase detector its reset margin (doc/attempts/pump_mismatch.md).
     - Rows ``pump_updown_random`` and ``pump_static_error`` of bench ``pump_mismatch`` at every corner, both in
       ``signoff/pending``.
   * - CR1
     - serious
     - In lock the loop's gain is that of the weaker current, and a sum of the two currents measures their mean,
       so a sample with a large up/down mismatch runs well below its calibration.
     - Three counts (up alone, down alone, neither), and the smaller step is kept.
     - Logic bench case ``calibration_weak_down``. The model rows over the pump samples, whose loop gain is the
       weaker current.
   * - CR2
     - serious
     - The code segments are mismatched too, so a code chosen from one measurement at code 4 errs by 10 to 25 %.
     - The product is measured at the candidate code, one more code is stepped where it is still outside its
       boundaries, and codes 0 to 2 count over 512 cycles.
     - Unit tests of the rule in ``tests/test_codes.py``. The model rows over the pump samples, whose counts come
       from each sample's own hold voltages at every code.
   * - CR5
     - serious
     - The drawn pump and phase detector could neither hold ``vmid`` alone nor hold one input, and the filter
       settles on two time constants.
     - Ports ``cal``, ``hold_ref`` and ``hold_fb``, reset inactive, and 128 reference cycles of settling before
       each count.
     - Row ``cal_settle`` of the cp_cal bench (settled step within 1 % at the end of the settling) and row
       ``pfd_hold`` of the pfd_hold bench, at every corner. The cp bench prints the hold's source resistance
       (``cal_ohm``).

Review of the control logic
---------------------------

The control logic was run in Icarus against its own rules, with the count clock offset after lock, register writes
in lock and in the search, a reference that stops, and each reset assignment deleted in turn. Each entry gives the
fault, the repair and the case that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - Each lock-monitor window was re-armed from the stop acknowledgement, so every window started at the same
       ``cnt_clk`` phase: 0.5 % slow locked, and 1 to 3.1 % after lock never set ``lol``.
     - The count of ``cnt_clk`` runs free and is sampled through a Gray copy on a fixed grid of reference cycles,
       and the signed error accumulates over back-to-back windows.
     - Logic bench cases ``offset_after_lock`` (0.2, 1 and 3 % slow and fast at every window setting) and
       ``offset_beyond_band``.
   * - L2
     - serious
     - A write of the window register in lock set ``lol`` and started a full search, and one during a search could
       set ``search_fail`` in a middle band.
     - Window length, target and reference code are latched at the start of each sequence.
     - Logic bench case ``window_write_locked``.
   * - L3
     - serious
     - Every status flip-flop ran on ``ref_clk``, so a reference that stopped left ``lock`` high.
     - A reference-presence detector in the ``cnt_clk`` domain (``rtl/pll_presence.sv``) clears ``lock``, sets
       ``lol`` and asserts ``preset`` without ``ref_clk``.
     - Logic bench case ``reference_loss``.
   * - L4
     - serious
     - 36 of 46 single deleted resets still gave ``reset_unknown_bits = 0``, and a gate netlist without the state
       reset kept ``ldo_en`` low and passed.
     - The reset test checks every reset register for unknown bits and the behaviour over three resets (cold start
       from power-up, warm start, cold start from lock), past the first window, and counts ``reset_errors``.
     - ``make reset-mutations`` (``doc/reset_mutations.rst``: every deleted reset caught on the RTL, fewer with
       the outputs alone). The flow bench runs the same test on the routed netlist.
   * - CR3
     - serious
     - Lock after four exact windows rejected only errors above 1/W, and gaps between windows hid a drift.
     - Lock once the accumulated error has stayed at 0 for 2048 reference cycles (16 windows of 128), ``lol`` when it
       reaches 2, and two losses within the lock timeout set ``search_fail``.
     - Logic bench cases ``offset_beyond_band`` and ``offset_after_lock`` at every window setting.
   * - CR4
     - serious
     - A stopped reference let ``vctrl`` fall out of the window and could stop ``cnt_clk``; on its return the stop
       timeout sent the sequencer to failure with no restart.
     - The detector samples a toggle of ``ref_clk`` over 8, launched on its falling edge; on a trip ``preset`` is
       asserted, and a cold start is forced once the reference returns.
     - Logic bench case ``reference_loss``, with the return and a new lock.

Review of the loop for noise and matching
-----------------------------------------

The landed loop was read for its jitter estimate, recomputed from its own code and by closed form, for the
pump's matching, taken apart pair by pair with operating points and seeded offsets, and for the control logic,
run in small Icarus benches. The plan for a larger pump, a lower-impedance filter and a quieter regulator was then
worked by arithmetic and short pole-zero runs. "Pending" names the open item in ``signoff/pending`` that carries
the test while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - Random jitter 10.2 / 8.73 / 9.87 ps at typical, slow and fast, of which R1 gives 7.17 / 5.91 / 7.21 ps at the
       worst rows (band 0, 375 MHz, ring gain 39 / 26 / 55 GHz/V, pump 3.0 to 4.1 uA). For a type-2 loop R1's
       variance is 4π²kTN·Kv/Icp at any damping, so only the pump current lowers it.
     - Pump at about 14 times with R1 near 185 Ohm, C1 560 pF and C2 18.6 pF, so the zero, pole and bandwidth
       stay. R1 is budgeted at 2.0 ps.
     - The model bench prints each source's share at its own worst row; a script test holds R1's share within
       0 to 12 % above the closed form. The row on ``model.rj_resistor_ps`` comes with the rebuilt pump
       (pending ``pump-rebuild``).
   * - N2
     - serious
     - The regulator's own noise gives 6.0 to 7.0 ps, as if a 2.2 kOhm resistor sat at the ring's input; three
       quarters of it lies at 3 to 30 MHz and is white.
     - Amplifier at about 12 times its transconductance, k near 0.15 and M near 5, poles redone; regulator
       budgeted at 2.3 ps.
     - Pending ``pll:spec:random_jitter``; the regulator is the next block to be rebuilt.
   * - N3
     - serious
     - The code-4 current passes six weak-inversion pairs (sigma 36.5 % at slow and 60 % at fast over 25 unused
       seeds), and the up/down ratio rests on half-size replicas (74 to 117 % worst in CI).
     - One mirror of stacked devices for the down path, a stacked reference, the up source and an equal replica in
       weak inversion with 150 fins or more.
     - The pump mismatch bench prints ``code4_sigma_pct`` (39.3 % at typical on 8954f4d) beside
       ``pump_updown_random`` and ``pump_static_error``; pending ``pump-rebuild`` and
       ``pll:spec:pump_updown_random``.
   * - N4
     - serious
     - With counts of 256 cycles one count is 13 to 15 % of the calibration step, wider than one code; the
       stand-in rounded f·T down where the counter takes the end phase less the start phase; the hold's resistance
       (39 to 104 Ohm) was taken as zero.
     - Counts of 1024 cycles at code 4 and 2048 at codes 0 to 2 (target 5225), a 12-bit count and a 14-bit free
       count; the stand-in counts the end phase less the start phase, with the start phase a parameter. The hold's
       resistance is to be brought under 3 % of R1 with the rebuilt pump.
     - Logic bench case ``calibration_every_code`` and the script tests of the stand-in; the hold's resistance
       in pending ``pump-rebuild``.
   * - N5
     - moderate
     - A lasting error of 0.05 to 0.10 % locked and lost lock 9 to 16 times in 300 us and never set
       ``search_fail``, because the first loss was forgotten after the lock timeout.
     - A loss is remembered for 512 windows; a trip of the presence detector is not counted.
     - Logic bench case ``slow_drift_second_loss``.
   * - N6
     - moderate
     - A band forced through the registers during the calibration's down or zero count mixed counts from two
       bands and ended in ``search_fail``.
     - A band or trim forced during the calibration restarts it in the forced band.
     - Logic bench cases ``band_forced_calibration`` and ``trim_forced_calibration``.
   * - N7
     - moderate
     - At the slow-and-cold crossing the model bench read ``loop_bw_low`` 6.59 MHz, since its ring deck found no
       whole period at 0.34 V in a band that runs at 0.30 V.
     - A window without a whole period is run again 4 and then 16 times as long; one still without a period stops
       the bench with the band and voltage named.
     - Model bench at that crossing (own run on 8954f4d: 11.9 MHz); script tests of the ring windows.
   * - V1
     - serious
     - A servo frozen through preset and the whole calibration first runs after ``trim`` is chosen, and one
       powered up at the rail gives a zero up step.
     - The up current is set by an output device and a replica of equal size, so no servo needs freezing.
     - Pending ``pump-rebuild``.
   * - V2
     - serious
     - Taps from 1 kOhm onto 560 pF settle in 672 ns at the slow corner against a 540 ns wait.
     - Taps from 100 Ohm or less; every counted wait after a tap change is 192 reference cycles or more.
     - The logic's waits in the logic bench; the taps in pending ``pump-rebuild``.
   * - V3
     - serious
     - Scaling the calibration's target with the pump pegs every die at code 7; a 2048-cycle window wraps a 10-bit
       timer.
     - The target scales with the count length alone (1306 to 5225 at four times the cycles); timer and counts
       widened.
     - Logic bench case ``calibration_every_code``.
   * - V4
     - serious
     - A weaker regulator mirror leaves ``vreg`` at 0.546 V for ``vin`` 0.50 V and the supply rejection at +4.9 dB.
     - Mirror density kept, at most about 40 mV of degeneration, k near 0.15 and M near 5.
     - Pending ``pll:spec:random_jitter``, with the regulator's rebuild.
   * - V5
     - serious
     - A stacked up source in moderate inversion needs about 180 mV at 125 C against the 150 mV left at 0.665 V
       with ``vctrl`` at 0.50 V.
     - Up source and replica in weak inversion with 150 fins or more; stacks only in the down path.
     - Pending ``pump-rebuild`` and ``pll:spec:pump_updown_random``.
