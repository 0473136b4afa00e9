Transmit clock PLL, datasheet
=============================

The PLL generates the transmit clock of a 6 to 8 Gb/s half-rate serializer. It multiplies a reference of 375 to
500 MHz by a fixed 8, giving 3.0 to 4.0 GHz on true and complement outputs at full swing. The oscillator is a
three-stage inverter ring with 3-bit switched-load bands, supplied from a replica-compensated linear regulator whose
input is the loop's control voltage. The design is a pre-layout design on the ASAP7 low-threshold FinFET models
(``nmos_lvt``, ``pmos_lvt``) at a 0.7 V supply. The analog blocks are transistor schematics, and no layout of them is
drawn. The control logic ``pll_ctrl`` runs on the reference clock, sets the band and pump codes at start-up and
reports lock, and it has been taken through the stock OpenROAD flow to a routed design.

::

    ref ──►┌─────┐ up/dn ┌────┐ vctrl ┌─────┐ vreg ┌──────┐  ┌─────┐──► clkp, clkn
           │ PFD ├──────►│ CP ├───┬──►│ LDO ├─────►│ RING ├─►│ BUF │
     fb ──►└─────┘       └──▲─┘   LF  └─────┘      └──▲───┘  └──┬──┘
      ▲          iref, trim │ preset, sel          band[2:0]    │ clkdiv
      └──────── ÷2 ◄── ÷2 ◄── ÷2 ◄──────────────────────────────┘
      └──► ÷2 ► ÷2 ► cnt (f/32) ──► control logic (ref domain) ──► band, trim, preset, status

The loop contains a tri-state phase detector with a reset delay, a current-steering charge pump with a unity-gain
amplifier on its dummy branch, a series RC filter (R1 2.6 kOhm, C1 40 pF, C2 1.33 pF at nominal values) and the
regulator. The ring drives an AC-coupled, self-biased buffer. Three TSPC divide-by-2 stages close the loop, and two
more make the count clock ``cnt`` at the output frequency over 32. A self-biased current reference biases the pump
and the regulator.

Every figure in this document names its run and states whether it comes from the loop model, the schematic or the
routed logic. Unless a table says otherwise, the figures are from the CI run of 2026-12-22 on 615064e (``.ci/run``
on a clean clone, ``signoff run signoff/pll.toml``), referred to below as the CI run.

Pins
----

The analog top is the subcircuit ``pll`` in ``circuits/pll.sp``.

.. list-table:: Analog top
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref``
     - in
     - reference clock, 375 to 500 MHz
   * - ``clkp``, ``clkn``
     - out
     - output clock, true and complement, 3.0 to 4.0 GHz at full swing, 10 fF of load each
   * - ``cnt``
     - out
     - output clock over 32, to the logic's ``cnt_clk``
   * - ``band0`` to ``band2``
     - in
     - ring band, 0 fastest
   * - ``trim0`` to ``trim2``
     - in
     - pump current code, 0 smallest
   * - ``preset``
     - in
     - holds both ends of R1 at the tap selected by ``sel0`` and ``sel1``
   * - ``sel0``, ``sel1``
     - in
     - preset tap (0: 0.34 V, 1: 0.40 V, 2: 0.46 V)
   * - ``cal``
     - in
     - pump hold mode of the calibration, ``vmid`` held at the middle tap and ``vctrl`` free on R1
   * - ``hold_ref``, ``hold_fb``
     - in
     - hold the phase detector's reference or feedback input low
   * - ``en``
     - in
     - enables the current reference and the regulator (``ldo_en`` of the logic)
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %

.. list-table:: Control logic ``pll_ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - reference clock, connected with ``ref`` of the analog top
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low, with a synchronised release
   * - ``cnt_clk``
     - in
     - 1
     - from ``cnt`` of the analog top
   * - ``warm``
     - in
     - 1
     - strap sampled at the reset release. When high, the logic starts in the lock monitor with the strap codes
   * - ``band_reset``, ``trim_reset``
     - in
     - 3 each
     - strap codes, driven onto ``band`` and ``trim`` during reset
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 3, 8
     - register write port, sampled on the rising edge of ``ref_clk``
   * - ``reg_rdata``
     - out
     - 8
     - register read port, combinational from ``reg_addr``
   * - ``band``, ``trim``
     - out
     - 3 each
     - to ``band0`` to ``band2`` and ``trim0`` to ``trim2``
   * - ``preset``, ``sel``
     - out
     - 1, 2
     - to ``preset``, ``sel0`` and ``sel1``
   * - ``ldo_en``
     - out
     - 1
     - to ``en``
   * - ``cal``, ``hold_ref``, ``hold_fb``
     - out
     - 1 each
     - to the pins of the same name. The holds change on the falling edge of ``ref_clk``
   * - ``lock``, ``lol``, ``search_fail``
     - out
     - 1 each
     - status

In reset ``band`` and ``trim`` follow the straps, ``sel`` selects the middle tap, and ``cal``, the holds and the
status outputs are low. With ``warm`` low, ``preset`` is high and ``ldo_en`` low. With ``warm`` high, ``preset`` is
low and ``ldo_en`` high, so that a reset of the logic alone leaves a running loop closed on its regulator.

The flow times the logic's outputs into 2 fF, while ``preset`` switches into about 200 fins of gate. In the loop
testbenches every code therefore reaches the analog top through one kit inverter with a wire load,
``INVx2_ASAP7_75t_L`` on ``preset`` and ``INVx1_ASAP7_75t_L`` on the others, powered from ``vdd``
(``benches/lock/logic.sp``). The figures of this document assume that drive.

.. list-table:: Interface timing of ``pll_ctrl`` in the flow (``flow/constraint.sdc``)
   :header-rows: 1

   * - Item
     - Value
   * - ``ref_clk``
     - 2000 ps (500 MHz)
   * - ``cnt_clk``
     - 3700 ps (270 MHz)
   * - input and output delay against ``ref_clk``
     - 400 ps late, 0 early
   * - output load, input drive
     - 2 fF, ``BUFx2_ASAP7_75t_R``
   * - derate
     - 0.95 early, 1.05 late, on cells and nets

The two clocks are asynchronous, and every crossing between them is bounded in the flow (doc/flow.md,
Constraints).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0
     - status
     - read, bit 1 write 1 to clear
     - 0
     - bit 0 ``lock``, 1 ``lol``, 2 ``search_fail``, 3 ``ldo_en``, 4 ``preset``
   * - 1
     - control
     - read and write
     - 0
     - bit 0 force band, bit 1 force trim, bit 2 restart (write only, reads 0)
   * - 2
     - band
     - read and write
     - 0
     - read gives ``band``, write sets the forced band
   * - 3
     - trim
     - read and write
     - 0
     - read gives ``trim``, write sets the forced trim
   * - 4
     - reference
     - read and write
     - 175
     - reference frequency in steps of 2.5 MHz (150 is 375 MHz, 175 is 437.5 MHz, 200 is 500 MHz)
   * - 5
     - window
     - read and write
     - 2
     - search and lock window of 32, 64 or 128 reference cycles for 0, 1 or 2 (3 is taken as 2)
   * - 6
     - lock timeout
     - read and write
     - 32
     - windows of lock wait after which a missed window sets ``search_fail`` (0 means 256)
   * - 7
     - count
     - read
     - 0
     - last window count, 255 when it is larger

Software must write the reference register whenever the reference differs from 437.5 MHz, because the calibration
scales its measurement by it. The reference and window registers are latched when a sequence starts, so a write
takes effect at the next cold start, restart, search after a loss of lock or warm release. A forced band skips the
band search and the calibration runs in that band. A forced trim skips the calibration. Restart begins a cold start
from the middle tap and clears ``lock``, ``search_fail`` and the memory of a loss of lock.

Start-up and calibration
------------------------

After the reset release, which reaches the sequencer through two flip-flops on ``ref_clk``, the logic steps through
the sequence below. The cycle counts are those of doc/logic.md (Sequence) at the default window of 128 reference
cycles, the calibration's from its model runs on 2b8e376, and the times are those counts at each reference
frequency.

.. list-table::
   :header-rows: 1

   * - Step
     - ``preset``
     - Reference cycles
     - At 375 MHz
     - At 437.5 MHz
     - At 500 MHz
   * - enable the reference and the regulator, settle at the middle tap
     - 1
     - 256
     - 0.68 us
     - 0.59 us
     - 0.51 us
   * - band search, 16 + 128 cycles for each trial band, three trials (four when no trial band reaches the target)
     - 1
     - 432 or 576
     - 1.15 or 1.54 us
     - 0.99 or 1.32 us
     - 0.86 or 1.15 us
   * - loop-gain calibration, code 4 alone, code 4 and one of 3 to 7, or code 4 and one of 0 to 2
     - 0, with ``cal`` high
     - 3469, 6938 or 10010
     - 9.3, 18.5 or 26.7 us
     - 7.9, 15.9 or 22.9 us
     - 6.9, 13.9 or 20.0 us
   * - return to the middle tap
     - 1
     - 192
     - 0.51 us
     - 0.44 us
     - 0.38 us
   * - lock wait, until the accumulated slip has stayed at 0
     - 0
     - at least 2048
     - 5.46 us
     - 4.68 us
     - 4.10 us

The steps take about 6400 reference cycles at the least, 17.1 us at 375 MHz and 12.8 us at 500 MHz, and longer where
the calibration measures a second code or a window of the lock wait slips. In the model's cold starts of the CI run of
2026-12-22 on 0650b2a the longest of 375, 437.5 and 500 MHz reaches lock after 22.6, 29.6 and 34.9 us at the typical,
slow and fast corners (model). The specification's stretch row of 2 us is missed. The 2048 slip-free cycles that the
lock monitor asks for make up about 5 us of these times.

The band search is binary over the three band bits, starting at band 4, and counts ``cnt_clk`` against a target of
a quarter of the window (32 counts at the default), so one count is 3.1 % of the output frequency. It keeps the band
whose count lies nearest the target. A kept middle band more than 12.5 % from the target sets ``search_fail``. In
the end bands 0 and 7 the lock timeout decides instead, because the target can still be reached away from the
middle tap.

The calibration measures pump current times R1 times ring gain with the pump's own currents. With ``cal`` high the
pump holds only the C1 end of R1 at the middle tap, and ``vctrl`` settles at the tap plus the pump's output current
times R1 and the tap's source resistance. Three counts are taken at each measured code, with up on, down on and
neither (the phase detector's inputs held by ``hold_ref`` and ``hold_fb``). The smaller of the up and down steps,
times the reference register, is compared with code boundaries that are geometric in steps of 1.25. A smaller step
under 2 counts sets ``search_fail``.

Lock and loss of lock
---------------------

The lock monitor counts ``cnt_clk`` in back-to-back windows on one grid of reference cycles, taken as differences of
a free-running count, so that no gap between windows hides a drift. Each window's count minus the target is added
to an accumulated slip.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - Response
   * - lock
     - slip at 0 for 2048 reference cycles (16 windows of 128, 32 of 64 or 64 of 32)
     - ``lock`` rises
   * - loss of lock
     - slip of 2 or more counts either way while locked
     - ``lock`` falls, ``lol`` is set, and the band search restarts with ``preset`` at the middle tap
   * - second loss while a loss is remembered
     - a loss of lock within 65536 reference cycles of lock-monitor windows of the one before
     - ``search_fail`` instead of another search
   * - lock timeout
     - a window with slip after the lock wait has lasted register 6
     - ``search_fail``
   * - stopped ``cnt_clk``
     - a window count of 0
     - ``search_fail`` during search or calibration, ``lol`` in lock
   * - reference missing
     - no change of the reference toggle for 16 ``cnt_clk`` cycles
     - ``preset`` forced high at the middle tap, ``lock`` masked, ``lol`` set, without ``ref_clk``
   * - reference back
     - the reference domain has taken ``missing``
     - a cold start as on restart, with ``lol`` set and ``search_fail`` cleared, but the memory of a loss of lock
       kept

An error of 0.2 % in output frequency, one count of slip in 2048 cycles, is the least that prevents lock. A frequency
error e sets ``lol`` within about 10/e reference cycles plus one window, 11.7 us at 0.2 % and 437.5 MHz. ``lol``
stays set until it is cleared through the status register.

Reference presence is watched from the ``cnt_clk`` domain, where a toggle launched on every eighth falling edge of
``ref_clk`` is sampled. With the reference stopped in lock, ``missing`` is set 18 to 20 ``cnt_clk`` cycles after its
last falling edge (19 in the logic bench's ``reference_loss`` case at 437.5 MHz), which at the locked rate of
``cnt_clk`` is 72 to 80 reference periods. A ``cnt_clk`` of exactly the reference over 16, or a multiple of 16,
would alias with the toggle. No band runs that slowly at the middle tap or in lock.

The transistor runs of the lock bench are far shorter than 2048 reference cycles, so ``lock`` stays low in them.
The timing of ``lock``, ``lol`` and ``search_fail`` is checked by the logic bench around the loop model (28 cases, 0
failures in the CI run).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``tt_0p70v_25c`` (typical)
     - tt
     - 0.70 V
     - 25 C
     - nominal
   * - ``ss_0p665v_125c`` (slow)
     - ss
     - 0.665 V
     - 125 C
     - 20 % high
   * - ``ff_0p735v_m40c`` (fast)
     - ff
     - 0.735 V
     - -40 C
     - 20 % low

The specified range is a 0.7 V ±5 % supply, -40 to 125 C and a reference of 375 to 500 MHz. Resistors and
capacitors are ideal elements. The schematics carry estimated wire loads of 0.15 fF on local nets and 1 fF on nets
between blocks, and each output drives 10 fF. The rows of the tuning range, the pump leak and the phase detector are
judged at both ends of the temperature range at each corner's process and supply, in place of the corner's own
temperature, and are given below as -40 / 125 C.

Characteristics
---------------

The analog figures come from the schematic. Loop figures marked model come from the model bench, which fits the loop
model to block simulations of the schematic at the same corner. All figures are from the CI run unless the Run
column names another.

.. list-table:: Output and tuning range
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - lowest frequency of any band, -40 / 125 C
     - 0.656 / 1.30 GHz
     - 0.599 / 0.843 GHz
     - 0.780 / 2.00 GHz
     - at most 3.0 GHz
     - vco, schematic
   * - highest frequency of any band, -40 / 125 C
     - 12.1 / 11.3 GHz
     - 8.94 / 8.37 GHz
     - 16.2 / 14.8 GHz
     - at least 4.0 GHz
     - vco, schematic
   * - least overlap of adjacent bands inside 3.0 to 4.0 GHz, -40 / 125 C
     - 100 / 100 %
     - 100 / 100 %
     - 100 / 100 %
     - at least 10 %
     - vco, schematic
   * - supply pushing, control voltage held
     - 0.0022 %/%
     - 0.017 %/%
     - 0.0038 %/%
     - at most 0.05 %/% (stretch)
     - vco, schematic
   * - buffer swing, smaller of ``clkp`` and ``clkn``, share of supply
     - 103 %
     - 102 %
     - 103 %
     - at least 90 %
     - buf, schematic
   * - buffer duty error, no mismatch
     - 0.64 %
     - 0.74 %
     - 0.73 %
     - at most 1.5 %
     - buf, schematic
   * - duty cycle of ``clkp`` and ``clkn``, least / greatest over 25 mismatch samples, no trim
     - 49.32 / 51.14 %
     - 49.02 / 51.56 %
     - 49.40 / 51.05 %
     - 47 to 53 %
     - duty, schematic with threshold offsets
   * - first divider stage, highest clock at full swing
     - 38.8 GHz
     - 28.1 GHz
     - 39.4 GHz
     - at least 20 GHz
     - div2, schematic
   * - every divider stage holds its state at its lowest clock (1 when met)
     - 1
     - 1
     - 1
     - 1
     - div2, schematic

.. list-table:: Regulator, ring running, worst of control inputs 0.30, 0.40 and 0.50 V
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - closed-loop bandwidth, control input to ring supply
     - 265 MHz
     - 182 MHz
     - 372 MHz
     - at least 100 MHz
     - ldo, schematic
   * - peaking
     - 0 dB
     - 0.063 dB
     - 0.052 dB
     - under 1 dB
     - ldo, schematic
   * - ring supply over supply, DC to 1 GHz
     - -30.0 dB
     - -25.3 dB
     - -31.4 dB
     - at most -12 dB
     - ldo, schematic

.. list-table:: Loop
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - least loop bandwidth over every band, code and reference, nominal die
     - 9.15 MHz
     - 10.0 MHz
     - 9.75 MHz
     - at least 8 MHz
     - model
   * - greatest loop bandwidth, nominal die
     - 15.7 MHz
     - 14.7 MHz
     - 13.0 MHz
     - at most 20 MHz
     - model
   * - least phase margin, nominal die
     - 64.4 deg
     - 63.1 deg
     - 60.9 deg
     - at least 50 deg
     - model
   * - loop bandwidth least / greatest and least phase margin over the pump's 25 mismatch samples, each calibrated
       by the logic's rule
     - 7.35 / 17.5 MHz, 62.8 deg
     - 8.33 / 18.0 MHz, 61.0 deg
     - 6.63 / 24.9 MHz, 55.8 deg
     - 8 to 20 MHz, at least 50 deg (open)
     - model, pump currents from the schematic with threshold offsets
   * - integrated random jitter, 10 kHz to 1 GHz, worst loop row, an estimate
     - 10.2 ps
     - 8.73 ps
     - 9.87 ps
     - at most 5 ps (missed)
     - model, from ``.noise`` and ring kicks on the schematic
   * - cold start to lock, longest of the three references
     - 22.6 us
     - 29.6 us
     - 34.9 us
     - at most 2 us (stretch, missed)
     - model, CI run of 2026-12-22 on 0650b2a
   * - band / pump code chosen by the cold start
     - 3 / 3
     - 1 / 2
     - 7 / 2
     -
     - model

.. list-table:: Closed loop on transistors (lock bench)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - locked in the settling run and in the transistor run (1 when both pass)
     - 1
     - 1
     - 1
     - 1
     - lock, schematic
   * - settled static phase error / drift
     - 0.38 / 0.30 ps
     - -3.97 / 0.44 ps
     - 2.97 / 0.26 ps
     - within 25 ps / 5 ps
     - lock, settling run (phase-domain ring)
   * - largest offset from the settled error, ten cycles with a 20 ps reference step
     - 22.5 ps
     - 22.6 ps
     - 22.5 ps
     - within 25 ps
     - lock, transistor run
   * - model against transistors after the 20 ps step (fitted loop-gain scale)
     - 1.25 % (1.013)
     - 0.79 % (1.008)
     - 3.41 % (1.034)
     - at most 20 %
     - lock, transistor run and model
   * - reference spur
     - -65.7 dBc
     - -77.9 dBc
     - -61.5 dBc
     - at most -32 dBc
     - lock, transistor run
   * - supply power of every transistor block
     - 1.38 mW
     - 1.03 mW
     - 1.92 mW
     - at most 12 mW at typical
     - lock, transistor run

The specification allows two runs in place of a whole transistor loop that settles from a phase error, because that
would take well over an hour a corner. The settling run has the phase detector, pump, filter, regulator and current
reference on transistors, the ring, buffer and dividers in the phase domain, and ``pll_ctrl`` co-simulated. The
transistor run has the whole loop on transistors with ``pll_ctrl`` co-simulated, started in lock, for ten judged
reference cycles (README, Lock bench). ``make lock-full`` runs the whole transistor loop until settled, and no run of
it is committed.

.. list-table:: Phase detector, pump and current reference
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - net leak onto the filter, pump idle, -40 / 125 C
     - 0.23 / 0.09 nA
     - 0.17 / 0.20 nA
     - 0.33 / 0.17 nA
     - at most 5 nA
     - leak, schematic
   * - reset delay, -40 / 125 C
     - 30.3 / 31.8 ps
     - 42.7 / 41.4 ps
     - 23.4 / 25.7 ps
     - at most 50 ps
     - pfd, schematic
   * - reset delay over the slower pump switch turn-on, -40 / 125 C
     - 1.91 / 1.70
     - 2.38 / 1.94
     - 1.73 / 1.60
     - at least 1.5
     - pfd, schematic
   * - charge error for a 5 ps lead and lag, -40 / 125 C
     - 4.96 / 8.37 %
     - 3.76 / 6.42 %
     - 7.63 / 10.3 %
     - at most 20 %
     - pfd, schematic
   * - skew of ``up`` against ``upb`` and ``dn`` against ``dnb``, -40 / 125 C
     - 2.32 / 2.49 ps
     - 2.93 / 3.11 ps
     - 1.90 / 2.03 ps
     - at most 5 ps
     - pfd, schematic
   * - charge of an aligned cycle as time at the pump current, -40 / 125 C
     - 2.30 / 3.46 ps
     - 1.77 / 2.44 ps
     - 2.92 / 4.21 ps
     - at most 5 ps
     - pfd, schematic
   * - input holds of the calibration, -40 and 125 C (1 when met)
     - 1
     - 1
     - 1
     - 1
     - pfd_hold, schematic
   * - shift of ``vctrl`` while ``preset`` holds it
     - 0.0049 mV
     - 0.0032 mV
     - 0.0085 mV
     - at most 3 mV
     - cp, schematic
   * - calibration up step still to come after 128 periods at 500 MHz
     - 0 %
     - 0 %
     - 0 %
     - at most 1 %
     - cp_cal, schematic
   * - up/down mismatch at the middle code, ``vctrl`` 0.30 to 0.50 V
     - 0.82 %
     - 2.37 %
     - 0.67 %
     - at most 5 %
     - cp_currents, schematic
   * - code 7 over code 0 at 0.40 V
     - 4.74
     - 4.53
     - 4.79
     - at least 4
     - cp_currents, schematic
   * - largest ratio of adjacent codes at 0.40 V
     - 1.257
     - 1.260
     - 1.257
     - at most 1.3
     - cp_currents, schematic
   * - up/down mismatch, worst of 25 mismatch samples, every code and level
     - 97.2 %
     - 74.2 %
     - 117 %
     - at most 15 % (missed)
     - pump_mismatch, schematic with threshold offsets
   * - static phase error, worst of 25 mismatch samples
     - 117 ps
     - 100 ps
     - 132 ps
     - at most 12.5 ps (missed)
     - pump_mismatch, schematic with threshold offsets
   * - current reference start-up, enable to 90 % of the pump branch
     - 0.58 ns
     - 0.83 ns
     - 0.41 ns
     - at most 2 ns
     - iref, schematic
   * - current of the pump's bias branch
     - 11.0 uA
     - 11.0 uA
     - 12.3 uA
     - 8 to 13 uA
     - iref, schematic

.. list-table:: Control logic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - failed cases / cases of the logic bench
     - 0 / 28
     - 0 / at least 5
     - logic, RTL around the loop model
   * - output bits unknown after reset
     - 0
     - 0
     - logic, RTL in Icarus
   * - setup / hold slack, worst of the slow and fast library corners with a 5 % derate
     - 0.0825 / 0.0213 ns
     - at least 0 / 0 ns
     - flow, routed with extracted parasitics
   * - routing and design-rule violations
     - 0
     - 0
     - flow, routed
   * - unknown output bits / behaviour errors of the reset test on the routed netlist
     - 0 / 0
     - 0 / 0
     - flow, routed netlist in Icarus
   * - logic power at the typical library corner
     - 0.487 mW
     - none (stretch)
     - flow, routed, an estimate from assumed input activity

The logic is mapped to the platform's RVT cells. Its slack is taken at the library corners of the flow (SS, 0.63 V,
100 C and FF, 0.77 V, 25 C), and its power at TT, 0.70 V, with ``ref_clk`` at 500 MHz and ``cnt_clk`` at 125 MHz.
The analog blocks at typical and the logic draw 1.87 mW together, against the specification's 12 mW.

Random jitter and phase noise
-----------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter and phase noise
are estimates. The model bench measures each source at the corner (``.noise`` of the pump, the filter and the
regulator, charge kicks into the ring for its impulse sensitivity, and a bound for the buffer and dividers) and
carries it to the output through the loop model (doc/model.md, Random jitter). The estimate misses the
specification's 5 ps at every corner. The filter resistor and the regulator's own noise dominate.

.. list-table:: Shares of the estimate at the worst loop row, model bench on febc70f (model, from the schematic)
   :header-rows: 1

   * - Corner
     - Total
     - R1
     - Regulator
     - Ring
     - Pump
     - Buffer and dividers (bound)
   * - typical
     - 9.09 ps
     - 6.67 ps
     - 5.96 ps
     - 1.11 ps
     - 0.84 ps
     - 0.80 ps
   * - slow
     - 8.02 ps
     - 5.42 ps
     - 5.48 ps
     - 1.49 ps
     - 0.84 ps
     - 1.37 ps
   * - fast
     - 9.50 ps
     - 7.06 ps
     - 6.20 ps
     - 1.06 ps
     - 0.82 ps
     - 0.51 ps

The run on febc70f predates the calibration change. Its totals lie 0.4 to 1.1 ps below those of the CI run. The
free-running ring reads -89.8, -88.5 and -91.0 dBc/Hz at 1 MHz at typical, slow and fast in the same run, an
estimate. The reference clock's own noise and the phase detector's timing noise are not counted.

Regulator
---------

The regulator is the replica-compensated structure of "Replica Compensated Linear Regulators for Supply-Regulated
Phase-Locked Loops" (Alon et al., Section III). A main and a replica NMOS pair share one PMOS mirror load, so their
currents sum at the pass devices' gates. The main pair compares ``vin`` (``vctrl``) with ``vreg``, and the replica
pair compares it with the output of a replica pass device loaded by a diode-connected NMOS and PMOS, the replica
load of Section IV. The original was built in 90 nm SOI and ran from 1.5 V (Section VI, Fig. 13). Three things
were changed for a 0.7 V FinFET design.

.. list-table::
   :header-rows: 1

   * - Item
     - This design
     - Reason
   * - dropout
     - ``vreg`` tops out at 0.50 V, so at the slow corner's 0.665 V the 960-fin pass device works with 165 mV across
       it. The input pairs and the mirror run near weak inversion to fit a control window of 0.30 to 0.50 V.
     - The supply is 0.7 V ±5 % against the original's 1.5 V, and ``vreg`` follows the control window of 0.30 to
       0.50 V.
   * - replica ratio
     - M is 960/96 = 10 in whole fins. The replica load of 13 NMOS and 13 PMOS fins carries 1/M of the running
       ring's current within about 5 % over the corners.
     - Device widths come in whole fins, so the ratio and the replica load are chosen from fin counts.
   * - gain split k
     - k = 15/50 = 0.3 in tail fins, with 30 of the 100 fins of each pair device on the replica side. The output
       capacitor is 15 pF.
     - Section III-A asks for a k that keeps all three poles real, and Section V-B for margin against the shift of
       k that replica mismatch causes. Only k of 0.3 and 0.34 do both at every corner and control point.

The regulator rows are measured with the ring oscillating, because at its DC trip point the ring draws a small part
of its running current and the replica no longer matches it.

``make ksweep`` (doc/k_sweep.rst, run of 2026-12-21 committed with febc70f, ldo bench and pole-zero deck,
schematic) swept k from 0.1 to 0.9 at every corner. The poles are those of a rational fit to the deck's
small-signal response, because ngspice's pole-zero analysis stopped at its iteration limit on this circuit. Below
k = 0.3 a complex pair appears at 699 to 3060 MHz with damping down to 0.44. From 0.4 up a complex pair appears
among the high poles, at once from 0.5 and under replica mismatch at 0.4. Of the two values that keep every pole
real, 0.3 gives the higher bandwidth (182 MHz at the slow corner against 156 MHz), as Section III-A predicts for a
bandwidth set by the output pole over k. The replica load off by one sigma (5.55 mV on both load devices) keeps every
pole real at k = 0.3 and moves ``vreg`` by -4.8 to 5.1 mV, which the loop takes up in ``vctrl`` (Section V-A).

.. list-table:: Three lowest poles at k = 0.3, all real (make ksweep, schematic)
   :header-rows: 1

   * - Corner
     - At 0.30 V
     - At 0.40 V
     - At 0.50 V
   * - typical
     - 257, 3400, 3960 MHz
     - 625, 4040, 5300 MHz
     - 982, 4200, 4900 MHz
   * - slow
     - 178, 3200, 3620 MHz
     - 347, 3550, 4520 MHz
     - 557, 3270, 3840 MHz
   * - fast
     - 369, 3760, 4360 MHz
     - 1230, 4540, 5750 MHz
     - 2020, 4600, 5510 MHz

Mismatch
--------

The ASAP7 models carry no mismatch, so the benches draw their own sample. Every device of the sampled blocks gets an
instance threshold offset ``delvtrand``, Gaussian with 20 mV for one fin and falling as one over the root of its fin
count, drawn by ngspice's ``agauss`` from a fixed seed for each of 25 samples. The other rows judge the nominal die.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sampled blocks
     - Result in the CI run
   * - duty
     - ring and buffer
     - duty of ``clkp`` and ``clkn`` 49.02 to 51.56 % over every sample and corner, no trim, within 47 to 53 %
   * - pump_mismatch
     - current reference, pump and its amplifier
     - worst up/down mismatch 74.2 to 117 % and static phase error 100 to 132 ps over the corners, against 15 % and
       12.5 ps. Loop bandwidth over the samples 6.63 to 24.9 MHz

The calibration absorbs the spread of the weaker pump current and of the ring gain, because it measures their
product with R1 directly and picks the code from it. It also absorbs the reference frequency through the reference
register. Where the eight codes reach, its result is left within about one code step (1.25) of the target, plus a
count quantisation of 10 to 12 % near the target. It does not absorb the pump's up/down mismatch, which sets a
static phase error, nor the samples whose code 4 current lies so far off that the codes run out at either end. Over the pump samples the code 4 current spreads by up to 115 %, and the bandwidth leaves 8 to 20 MHz at
typical (7.35 to 17.5 MHz) and fast (6.63 to 24.9 MHz) while it stays within them at slow (8.33 to 18.0 MHz). The
regulator's replica mismatch is covered by the k sweep above.

The codes are found once, at start-up. ``make drift`` (doc/drift.md, model, run on ad45b81) finds the codes at one
end of the temperature range and judges the loop at the other, at every process corner and reference. All 18 cases
hold 10.2 to 16.7 MHz with a phase margin of at least 62.1 deg, because the pump's bias branch is mostly PTAT. Its
current rises 1.55 to 1.58 times from -40 to 125 C while the ring gain at the lock point falls 1.44 to 1.49 times
(doc/attempts/temperature_drift.md).

Doubled wire loads
------------------

doc/margins.rst gives every row at normal and at doubled wire loads (``make margins`` on 6749ca4 against the CI run
on the same commit, schematic). It predates the calibration change and was not run again, so it holds none of the
rows added since (the calibration's holds and step, the pump's mismatch sample and the rows of the flow). With the
loads doubled the phase detector's reset delay at the slow corner reaches 58.1 and 56.6 ps at -40 and 125 C against
its 50 ps row, and the fast corner's divider run stopped with a time step too small, so the divider has no figures
there (the typical and slow runs printed 27.5 and 20 GHz). The random jitter and the cold start miss as they do at
normal loads, and the logic's rows were not run at doubled loads. Every other row in it is met, with the least
regulator bandwidth at 182 MHz and the model agreement at the slow corner at 17.4 %.

Plots
-----

.. figure:: tuning_curves.png

   Output frequency of every band over the control voltage at 25, -40 and 125 C (vco bench, typical, schematic,
   ``make plots``). The plot was committed with f245d6f on 2026-12-20, before the regulator's present output
   capacitor and gain split and before the calibration change. The repository holds no later drawing of it. The
   band edges in the table above are those of the CI run.

.. figure:: lock_transient.png

   ``vctrl`` and phase error of the settling run at typical (lock bench, phase-domain ring on the transistor pump
   and regulator, schematic), from the CI run on 46e5715. That run predates the calibration change and the present
   lock monitor, and it locked in band 4, where the CI run locks in band 3.

.. figure:: phase_noise.png

   Output phase noise by source at typical, band 0 at 375 MHz, the worst loop row (model bench on febc70f, from
   ``.noise`` and ring kicks on the schematic, an estimate, ``make phase-noise``). It predates the calibration change
   and was not drawn again.

.. figure:: k_sweep.png

   Regulator bandwidth and supply rejection over k at every corner and control point (``make ksweep`` on
   2026-12-21, committed with febc70f, ldo bench and pole-zero deck, schematic).

.. figure:: flow_routed.png

   Routed ``pll_ctrl``, metals M1 to M7 (``make flow``, stock OpenROAD flow on the ASAP7 platform, the run of
   doc/flow.md made after 698113a with the pipelined calibration decision).

Known limits
------------

The items below stand in ``signoff/pending``. Rows that are missed are printed as unmet by every sign-off run.

.. list-table::
   :header-rows: 1

   * - Item
     - What is open
     - Best figure
   * - ``random_jitter``
     - The estimate exceeds 5 ps at every corner, with the filter resistor and the regulator's own noise dominant.
     - 10.2, 8.73 and 9.87 ps at typical, slow and fast in the CI run. On copies of the design, R1 at a quarter
       (C1 160 pF), the pump at four times its current and the regulator's amplifier at twice gave 5.74, 5.36 and
       5.94 ps, still over the limit, and were not taken into the design (doc/attempts/random_jitter.md).
   * - ``pump_updown_random``
     - Under the specification's offsets the replica loop that slaves the up current to the down current does not
       hold.
     - 97.2, 74.2 and 117 % in the CI run. Output devices and replicas at 16 and 32 times the fins reached 16.2,
       16.9 and 20.0 %, but cost the phase detector its reset margin and aligned charge and were not kept
       (doc/attempts/pump_mismatch.md).
   * - ``pump_static_error``
     - Follows from the up/down mismatch above times the 46 to 80 ps for which both currents are on.
     - 117, 100 and 132 ps in the CI run. The larger output devices above gave 22.0, 33.1 and 21.3 ps.
   * - ``loop-over-pump-samples``
     - Over the pump's mismatch samples the calibrated loop leaves 8 to 20 MHz at typical and fast, because the
       codes run out at either end. The loop rows judge the nominal die.
     - 7.35 to 17.5 MHz at typical, 8.33 to 18.0 MHz at slow and 6.63 to 24.9 MHz at fast, phase margin at least
       55.8 deg. A trim chain at 16 times the fins held typical and slow within the rows but slowed the pump's answer
       to a phase step.
   * - ``margins``
     - The doubled-load study predates the calibration change (see Doubled wire loads).
     - reset delay at the slow corner 58.1 and 56.6 ps against 50 ps, divider not measured at fast
   * - ``crossings``
     - doc/crossings.rst predates the calibration change and holds no lock bench entry. The model bench at the slow
       process and -40 C reads a least bandwidth of 6.59 MHz (on ad45b81), because its ring deck finds no whole
       period at 0.34 V in band 2 and the calibration interpolates through that zero.
     - Before the calibration change the lock bench passed at the slow-and-cold and fast-hot-low crossings, with an
       agreement of 4.34 and 14.06 %.
   * - ``crossings-passives``
     - The passives-against-transistors crossings are not run, because ``signoff sim`` refuses to scale resistors
       and capacitors that sit in the cells.
     - not measured
   * - ``datasheet``
     - this document
     -
   * - ``cells-netlist``
     - The cells netlist of a bench with both ``cp`` and ``cp_amp`` holds ``cp_amp`` twice and ngspice warns of the
       redefinition. The copies are the same, so no figure moves.
     -
   * - ``cp-hold-state``
     - The cp bench's calibration-hold operating points may start the phase detector's latches midway. Its
       ``cal_ohm``, which has no row, moved from 42.83 to 42.90 ohm at fast with unrelated fixture changes.
     - not checked further
   * - ``drift-run-name``
     - doc/drift.md names no commit. Its run was on ad45b81.
     -
   * - ``pump-mismatch-cpu``
     - The pump mismatch bench takes about twice the CPU that the calibration's design planned for it.
     - 10.6 CPU-minutes over the three corners in the CI run on 2cc6aac against 5, and 10.3 minutes in the CI run

Of the stretch rows, the cold start (22.6 to 34.9 us against 2 us, model, CI run of 2026-12-22 on 0650b2a) is missed
and the supply pushing is met. Stretch rows gate nothing.
