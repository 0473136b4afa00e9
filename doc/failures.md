# Design failures

Each entry is a failure met while designing, with its cause and the fix that was taken.

## Behavioural loop locked half a reference period off

The first behavioural loop (XSPICE phase detector, B-source pump, phase-domain ring) settled with the feedback edge
half a reference period away from the reference edge. The XSPICE flip-flops had their default 1 ns output delay,
which is almost half a reference period, so the phase detector answered the previous edge. Every XSPICE gate now has
its delays set, and the loop settles to within 5 ps.

## Whole transistor loop too slow for CI

The whole loop on transistors (about 290 BSIM-CMG devices with the reference drivers) took 8 ms of CPU for each
1 ps time step at typical, so the 500 ns needed to settle from a phase error would take more than an hour a corner.
The lock bench uses the two runs that the specification allows: a settling run with the ring, buffer and dividers in
the phase domain, fitted at the corner, and ten reference cycles on transistors started in lock. The whole
transistor run is kept as `make lock-full`.

## Phase-domain ring load broke the operating point

The phase-domain ring first drew its fitted supply current as a fixed current from `vreg`. During the operating
point search the regulator could not supply it at low `vreg`, and the search failed. The load is now written as a
conductance fitted at the corner, so its current falls to zero with `vreg`.

## Operating point of the whole loop

No operating point converged for the loop runs: gmin and source stepping both failed once the kit's reference
inverters, the latches of the phase detector and the TSPC dividers were in one deck, and the dividers' dynamic
nodes have no DC solution of their own. The loop runs now start from zero with `uic`, the macro supply ramps up in
1 ns, and the feedback of the settling run is held low until half a cycle before the first reference edge.

## Time steps above 2 ps stall ngspice

With a maximum step of 3 ps or more, ngspice stopped with "timestep too small" at an edge of the phase detector's
inputs, with the kit inverters or resistors as drivers, and with a static NAND phase detector tried in its place.
A lone inverter did not show it. The settling run and the pump bench are limited to 2 ps steps, and the runs with
the ring to 1 ps.

## Ring current too small for the jitter budget

The first ring drew 0.67 mA at 0.40 V. Its current did not change with band, which looked like crowbar current,
but runs with fixed capacitors showed that the charge per cycle accounts for it, so current over frequency is
fixed by the node capacitance. The devices and capacitors were scaled to 576 fins and 100 fF fixed with 50, 100 and
200 fF switched, for 1.52 mA at 0.40 V at typical.

## Regulator feedback of the wrong sign

In the first regulator `vin` drove the diode side of the PMOS mirror, and `vreg` went to 0.68 V. The `vin` devices
were moved to the mirror's output side, which drives the pass gates.

## Regulator offset from a small mirror

With 12-fin mirror devices the diode node sat at 0.25 V at the slow corner, which pushed the feedback devices into
triode at 0.50 V and gave 48 mV of offset. The mirror is now 96 fins a side in weak inversion, which holds that node
near 0.39 V.

## Regulator measured at the ring's trip point

An AC analysis holds the ring at its DC trip point, where it draws 33 to 487 uA against 1.35 to 1.85 mA when it
runs. The replica is sized for the running ring, so the AC operating point sat 37 to 49 mV high and showed 1.05 dB
of peaking at the fast corner that the running loop does not have. The regulator rows are measured in a transient
with the ring oscillating, and the AC figures are printed for reference only.

## Regulator k margin

With the first amplifier the smallest gain split that keeps the three poles real was 0.345 at the fast corner and
0.50 V, too close to the chosen 0.4. Doubling the amplifier current and fins at the same density doubled its pole
and brought the bound to 0.25.

## Regulator output left floating when disabled

With `en` low the ring stops conducting and `vreg` floated near 0.2 V. An 8-fin switch now discharges it.

## Pump currents mismatched

Plain mirrors gave 8 to 12 % up/down mismatch at `vctrl` of 0.50 V, because longer devices gave no less
drain-induced barrier lowering in these model cards. A half-size replica branch with its midpoint held at `vctrl`
now slaves the up bias to the down current, for 0.5 % at typical and 2.5 % at the slow corner.

## Pump code steps too small

Trim segments switched in their sources gave steps of 1.21, because of source degeneration in weak inversion. The
segments are now switched at their gates, with ratios a little above the nominal steps, for steps of 1.245 to 1.257.

## Preset tap settling

The tap follower's turn-on kicked a 300 kOhm ladder tap, which took more than 50 ns to recover. The ladder is now
140 kOhm, switched on only during preset, with no capacitor on the tap.

## Buffer oscillated with no input

Closing the buffer's bias resistor from the complement output made five inverters into a ring oscillator whenever
the ring stopped, which would have clocked the dividers and hidden a dead count clock. The resistor now closes
around the first inverter only. Its duty correction was worth less than 0.2 %.

## Phase detector reset delay over corners

The reset delay spans 26.9 ps (fast) to 49.6 ps (slow), a ratio of 1.85, which cannot fit the 30 to 50 ps window.
The slow corner was kept inside and the fast corner is 3 ps short, where the pump switches are fastest and the
dead-zone test still passes. This stays open.

## Transistor run not started in lock

The first transistor run of the lock bench put its first reference edge 50 ps ahead of the first feedback edge after
the supply ramp. The dividers had already sent two feedback edges during the ramp, so the pump ran down for 2.7 ns,
`vctrl` fell by 7.5 mV and the phase error reached 234 ps before the loop pulled it back. Judged from its first
cycle, the run failed both the count between reference edges and the correction test. The run now has ten more
cycles for the start-up to die out, counts output edges between feedback edges, and judges the sign of the
filter charge in each cycle against the offset from the settled error, because the loop's overshoot in those
cycles is normal and a test of shrinking error would fail it.

## Static phase error at the slow corner

The settling run at the slow corner settles with the feedback 45.8 ps ahead of the reference, against 19.5 ps
behind at typical. The drift over the last 32 cycles is 0.5 ps, so the loop is settled, but the error is outside
the 25 ps of the lock criterion. A current leaking onto `vctrl` at 125 C is the likely cause and has not been
measured separately. This stays open with lock at the slow corner.

## Pump current runs without an operating point at the fast corner

The pump bench first measured the current of every code after the preset test, in the same deck. At the fast corner
the operating points of those runs did not converge, which voided the whole bench and with it the preset row. The
current runs now form a bench of their own (`cp_currents`), which no row uses yet, and the preset row is met at
every corner.

## Control logic

### Stop acknowledgement timed out on a slow count clock

The first count window waited 32 reference cycles for the stop to come back from the `cnt_clk` domain. The
round trip through both synchronisers takes up to three `cnt_clk` cycles, which at the slowest band and the low tap
is longer than 32 cycles of a fast reference, so a live counter was reported as stopped. The limit is now 256
reference cycles.

### Band search kept a middle band when no band reached the target

With a target above every band, bands 0 and 1 gave the same count, the first one counted was kept, and the one-step
test failed the middle band 1 before the end-band rule could apply. Of two bands equally far from the target the one
further towards it is now kept. The same run showed that the step that chooses the band started a needless window,
which was removed.

### Unpacked parameter array in Icarus

Icarus does not take an unpacked array as a parameter, so the reset test did not compile. The code boundaries of the
gain calibration are now a function with a case statement.

## Model bench

### Ring run stopped at the fast corner

The first ring deck of the model bench carried a TSPC divider on the buffer's divider tap. At the fast corner at
-40 C every band stopped with a time step too small at a ring node, after warnings of a singular matrix at the
divider's floating series node. Steps of 1.5 ps got through, at half again the CPU time. The tap now carries the
divider's eight clock gate fins as transistors with no dynamic node, and the run keeps its 2 ps steps.

### Ring run at longer steps

Steps of 3 and 4 ps stopped the ring run with a time step too small at every corner tried, so the ring runs keep a
2 ps limit, as the lock bench's do.

### Pump up and down currents at the slow corner

At the slow corner (125 C) the up current of every code exceeds the down current, by 0.35 uA at code 0 (10.3 % of
that code) and 0.34 uA at code 3, falling to 0.19 uA at code 7 (model bench, pump deck, operating points at
0.40 V). A difference that hardly changes over the lower codes points to a current of about 0.17 uA flowing onto
`vctrl` from outside the pump's sources. Held against code 3 (6.6 uA), it would need about 58 ps of net down pulse
a cycle at 437.5 MHz, close to the static phase error of -45.8 ps that the lock bench's settling run shows at that
corner, with the feedback ahead. Its path has not been found yet.

## Reference

### Pump current proportional to absolute temperature

The beta multiplier's current is n VT ln 8 / R, so with the calibration normalising the ring's gain alone the pump
current times R1 at code 3 came out 1.45 times its typical value at the slow corner and 0.79 times at the fast
corner (model bench, schematic). The model bench then gave a greatest bandwidth of 25.6 MHz at the slow corner
(band 3, trim 6, 500 MHz reference) and a least bandwidth of 7.74 MHz at the fast corner (band 3, trim 0, 375 MHz).
The pump branch now adds a gate-source voltage over a resistor of the same type to part of the core current. The
gate-source voltage comes from a wide device run from a copy of the core current, so the new branch has no second
stable state and needs no start-up of its own. The regulator and amplifier branches keep the core current.

### Pump mirrors rise with temperature

A pump branch current made flat with temperature still left the pump current times R1 at 1.10 times typical at the
slow corner and 1.16 times at the fast process at 125 C, because the pump's own mirrors give about 12 % more
current at 125 C than at 25 C for the same input (pump deck of the model bench at the temperature ends). The slow corner's
greatest bandwidth was 20.36 MHz. The weights now let the branch current fall about 6 % from -40 to 125 C, and
the slow corner's greatest bandwidth is 19.7 MHz.

### Loaded tap operating point at -40 C

The pump deck of the model bench solves its last operating point (the middle tap loaded with 10 uA) from scratch.
At typical process and -40 C gmin and source stepping fail there with the old reference too, and the run then
depends on the transient operating point. With the flat version of the pump branch the transient operating point
failed at the fast corner. With the present one the deck, run by hand at the temperature ends, fails at typical and
slow process at -40 C, which no row runs, and passes at the three corners of the specification. The old reference
with the new devices present but feeding nothing into the pump fails at slow process and -40 C as well, so the
fallback is sensitive to small changes of the load on the core. This stays open with the model bench.
