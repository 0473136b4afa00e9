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
       calibration cases of the logic bench and the model rows are pending (``logic``, ``model``).
   * - DR2
     - serious
     - A 9 MHz crossover with the zero a factor of 4 below it gives a closed-loop bandwidth near 14 MHz, and
       the spread of pump current times ring gain then pushes it past 20 MHz.
     - Crossover 7.7 MHz with R1 2.6 kOhm, C1 40 pF and C2 1.33 pF as first values, every spread budgeted
       against a 1.9:1 window.
     - Pending (``model``): model rows at every corner, and unit tests of the loop equations at both ends of
       the window.
   * - DR3
     - serious
     - With ``preset`` high the pump keeps driving ``vctrl`` through a weak switch, so the loop locks inside
       every search window and the band comparisons tie.
     - While ``preset`` is high both pump currents go to the dummy node, and both ends of R1 are driven from
       a low-impedance tap.
     - Row ``preset_hold`` of the cp bench (feedback 10 % slow, then 10 % fast), met at every corner. The
       logic case with a target between two bands is pending (``logic``).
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
     - The lock bench starts from preset codes and a preset control voltage. Printing ``ldo_en``, ``preset``
       and ``band`` from the co-simulated logic is pending (``logic``).
   * - DR6
     - serious
     - A coarse count window ends the band search on an unreachable band for a few percent of targets, and
       the sequencer then hangs with no status raised.
     - A last window on the neighbouring band keeps the nearer one. Timeouts on the count's stop and on the
       lock wait set ``search_fail``.
     - Pending (``logic``): target sweep over 3.0 to 4.0 GHz, and a case with ``cnt_clk`` held low.
   * - DR7
     - minor
     - In lock ``cnt_clk`` moves within a few tens of picoseconds of the reference edge, so every start and
       stop of a count is a race.
     - The counter's start and stop are launched away from the coincident edges (see R3 below).
     - Pending (``logic``): capture-timing assertion with the divider delays from the div2 bench.
   * - DR8
     - minor
     - The jitter shares were optimistic; the ring alone approaches the 5 ps limit at a 5 MHz flicker corner.
     - The ring is budgeted at about 1.5 mW with a 2 MHz flicker corner, at twice the minimum length.
     - Pending (``model``): ``model.rj_ps`` at every corner with the share of each source.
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
     - Pending (``search-end-bands``).
   * - R2
     - serious
     - The gain calibration counts against the reference, so the count difference scales with gain over
       reference frequency: 24 counts at 375 MHz and 18 at 500 MHz for one gain. That spread of 1.33:1 uses
       up most of the 1.9:1 window.
     - A register holds the reference frequency, and the count difference is scaled by it before ``trim`` is
       chosen. The loop rows use the codes that the logic selects at 375 and 500 MHz.
     - Pending (``calibration-reference-scale``).
   * - R3
     - minor
     - Both edges of ``cnt_clk`` follow feedback edges, which the loop aligns with rising reference edges, so
       sampling on either edge of ``cnt_clk`` still races the start and stop. Locked windows can read the
       target plus or minus one, and a locked loop can report ``search_fail``.
     - Start and stop are launched from the falling edge of ``ref_clk``, half a reference cycle from both
       ``cnt_clk`` edges, and that path is constrained. The locked case of the logic bench adds random edge
       jitter.
     - Pending (``count-launch-falling-edge``).
   * - R4
     - serious
     - The codes are found once at start-up. A chip that starts at -40 C and warms to 125 C keeps its band
       and trim while the ring's gain and frequency drift, so bandwidth and phase margin can leave their
       limits, and ``vctrl`` can run out of its window and lose the clock.
     - Drift is budgeted in the gain and control windows. Codes found at each temperature end are checked
       for lock range, bandwidth and phase margin at the other.
     - Partly checked: in the vco bench runs at -40 and 125 C of each process corner made while the ring was
       designed (schematic), the band chosen at one temperature end locks 3.0, 3.5 and 4.0 GHz between 0.35
       and 0.43 V at the other end, inside the control window. Bandwidth and phase margin are pending
       (``temperature-drift``).
