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

The transistor runs of the lock bench later moved to 1.5 ps. At 2 ps, six of eight lock-point runs of the fast
corner (control voltage moved in steps of 0.37 mV) stopped with "timestep too small" on an edge of the first
divider, after the steps had stayed at 2 ps through the edge without a rejected point. Tighter `reltol`, `trtol`
of 1 or 2, a shunt capacitance on every node, gear and the sparse solver in place of KLU each still stopped in one
run or more. At 1.5 ps the same sixteen lock-point runs and five whole transistor runs at the three corners all
finished. The ring's characterisation, which has no divider, runs at 4 ps; it stopped at 8 ps.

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

## Co-simulated logic in the loop decks

### Logic never reset when the reset was released before the reference started

The first include held `rst_n` low from time 0 and released it at 0.5 ns, before the first reference edge. The
flip-flops reset only on a falling `rst_n` or on a reference edge while `rst_n` is low, so none of them was ever
reset. They started at Verilator's initial zeros: `preset` was low and `sel` was 0 during reset, and the lock monitor
reported lock after 410 ns instead of after four windows (1.29 us). `rst_n` now starts high and falls at 20 to 40 ps.

### Library path and a library that does not load

ngspice does not expand `$ROOT` in the `simulation` parameter of `d_cosim`, and when `dlopen` fails it runs on with
every output low and exits with 0. The only trace is the line `d_cosim failed to load simulation binary` in the log.
signoff substitutes `$ROOT` in a deck bench and its includes and voids the run on that line. A script that writes
its own deck must substitute `$ROOT` itself and fail on that line.

### Transient run twice

The first `logic_loop` deck held `.meas` lines, a `.tran` and a `.control` block with `run`. Under `ngspice -b` the
`.control` block runs first, and with `.meas` lines in the netlist the `.tran` then runs once more after it, so every
measure was printed twice and the run took 406 s of CPU, twice that of one run. A deck without `.meas` lines, such as
the loop decks that write their data with `wrdata`, runs once. The deck now has no `.control` block.

### Warm start held `preset` until reference edges came

With `warm` high, the logic released `preset` and set `ldo_en` only in its first state after the reset release,
which the two flip-flops of the release synchroniser reach on the third rising edge of `ref_clk`. Through the reset
and until then the outputs were those of a cold start: `preset` high at the middle tap and the regulator off. The
transistor run holds its reference low until its aligned edge, apart from one or two single pulses, so the
co-simulated logic could not have seen three edges before the judged cycles, and `preset` high would have held
`vctrl` at the tap and undone the start in lock; in a product, a reset of the logic alone would knock a running
loop out of lock the same way. With `warm` high, `preset` is now low and `ldo_en` high from the reset on, as the
straps already set band and trim (rtl/pll_ctrl.sv); the logic bench's warm case counts every reference edge with
`preset` high or `ldo_en` low, and the d_cosim tests read both in reset.

## Lock bench: ring fit and settling run

### Ring fit without an operating point at the fast corner

The ring fit asked for an operating point of the ring, buffer and three TSPC dividers, which have none of their
own. At the fast corner it stopped with "timestep too small" before the loop ran. The ring fit now ramps the
ring supply and `vdd` from zero with `uic`, as the loop runs do.

### Ring fit measured while the buffer bias settled

The ring fit counted five periods within the first 4 ns, while the buffer's self-bias (300 kOhm and 20 fF) was
still charging its coupling capacitor. At typical, band 3 and 0.40 V, the count gave 3.770 GHz against 3.761 GHz
once settled, 0.23 % high, which moved the band choice and left the transistor run off the fitted ring. The
coupling capacitor now starts charged to its running level and the frequency is counted from 2.5 to 5 ns, where it
is within 0.01 % of its value at 30 ns.

### Regulator start-up tail in the lock-point run

Started at a fixed `vctrl`, the regulator, ring, buffer and dividers still moved their frequency by 0.06 % between
4 and 8 ns and reached their final value only after about 15 ns, with `vreg` preset. The lock point is counted from
6 to 12 ns, and the transistor run judges its cycles from about 7 ns on.

### Settling run limited to 5 ps steps

With the feedback edge made an XSPICE event, the settling run still stopped with "timestep too small" when its
largest step was 8 ps or more: in the kit reference inverter during the supply ramp, at the first feedback edge
("cause unrecorded"), or at a reference edge, with trap and with gear, and also with gmin or rshunt raised. Gear
failed at 5 ps as well. With 5 ps the same stop came later, at 14 ns at typical and at 222 ns at the fast corner,
in an extracted internal node of the kit reference inverter, which has almost no capacitance of its own. A shunt
of 0.01 fF on every node (`cshunt`) took the typical run past that point and through its 600 ns, but at the fast
corner the run with the shunt stopped in the same node at 4.6 ns. This stays open at the fast corner; a 2 ps step
(the old bench's, never reached at that corner) or a driver without extracted nodes are the next things to try. The run uses trap with steps up to 5 ps
and the shunt, which cost 1.1 s of CPU for each ns at typical (673 s for 602 ns) against 2.05 s with the smooth feedback
edge at 2 ps.

### Controlled oscillator stopped the settling run at the fast corner

At the fast corner the settling run stopped at 16 ns with "timestep too small, cause unrecorded". The `d_osc`
model computes its next edge again at every call from its control input, so an input that moves while an edge is
due shifts the event by less than the smallest step the simulator can take. The frequency now reaches the
oscillator through two holds, the first tracking while the oscillator is high and the second while it is low, so it
is constant whenever an edge is due. The same run then passed 40 ns and started within 1 ps of its intended error.

### Controlled oscillator under uic

Under `uic` the XSPICE `d_osc` ignores its initial phase: at 0 degrees it never starts, and at 90 or 180 degrees it
starts on a rising edge. The settling deck sets 180 degrees and places the reference so that the first feedback
edge falls a whole number of reference periods after the start, and the bench prints the start error that the run
actually got.

### Settling run stopped at its last step

A settling run that ended exactly half a reference period after a reference edge stopped with "timestep too small"
at its final time, because the reference's falling edge began there. The runs now end a quarter period after the
last reference edge.

### Settling run at the fast corner judged before it had settled

The settling run had a fixed length, 1.3 times the cycles that the loop model needs to settle within 2 ps plus 24.
At the fast corner the transistor loop slips cycles until about cycle 72, far longer than the model, and at the end
of its 188 cycles its mean error still moved by 6.7 ps between the last two windows of 16 cycles (settling deck on
the inputs of the CI run on 2960f6a, schematic); it passed the lock criterion's 5 ps drift only because that is
judged over halves of 8 cycles. The run now ends when the mean error of its last 16 cycles lies within 1 ps of the
16 before, with 1.6 times the model's cycles as the most; the fast corner was flat after 225 cycles in the CI run on
4556f4b.

### Ring fit at 0.34 V in the fast corner's top band

At the fast corner (-40 C) every band runs above 3.35 GHz at 0.40 V, so band 7 is chosen. At 0.34 V that band's
ring oscillates with only 36 mV of swing around 0.17 V, which the buffer cannot slice, and at 0.37 V the buffer gives
no edge either. The fit points are now 0.40, 0.42 and 0.44 V, because every lock point found lies within 10 mV of
the 0.40 V tap. This stays open: the gain calibration counts at the 0.34 V tap, where this band gives no clock.

### Transistor run pulled out of lock by its own start

With the reference placed at the settled error from the first feedback edge after 2 ns, the transistor run at
typical started 20 ps from the settled error and then moved to 265 ps. Two things pulled `vctrl` down before the
first reference edge: the supply ramp couples about 6 mV out of it (it then relaxes towards `vmid` through the
filter resistor with a time constant of 3.4 ns), and the dividers' start-up edge at 1.47 ns set the phase
detector's down output, which the first reference edge only cleared, so the next feedback edge held the pump down
for a whole period. The reference now starts one period earlier, `vctrl` starts higher by the coupled charge that
would be left at the first reference edge, and a short run aligns the reference to the settled error. At typical
the judged errors then stay between 19.6 and 41.0 ps against a settled error of 21.8 ps. The swing comes from
about 0.3 mV that `vctrl` still lacks in the first cycles.

## Tap node leaking onto the filter

The settling run of the lock bench settled with the feedback 45.8 ps early at the slow corner. The leak bench
(DC, pump idle, `preset` low) showed 164 to 183 nA flowing onto `vctrl` and `vmid` at the slow corner and up to
309 nA at the fast process at 125 C, all of it through the off preset gates. With `preset` low the tap follower
is off, and its 96-fin output device `mtbp2`, with its gate near `vdd`, pulled the floating node `vp` to within
30 to 70 mV of the supply. The four 48-fin gates between `vp` and both ends of R1 then had 0.2 to 0.4 V across
them. At -40 C the same current is below 0.3 nA, which is why only the hot runs showed it. Two 4-fin switches now
hold `vp` at the dummy node, which the pump's amplifier keeps at `vctrl`, whenever `preset` is low. The net
current is now under 0.3 nA at every corner and both temperature ends, and the preset source resistance and hold
are unchanged.

## Phase detector left out of the leak bench

The leak bench first contained the phase detector with both clocks held low. Its operating point settled with
`up` and `dn` at 0.37 V, a metastable point of the reset loop, and no nodeset moved it. The pump's switch inputs
are now held by kit inverters in that DC bench.

## Reset delay slowed at 125 C while the switches did not

The reset delay was a chain of plain inverters (two of them 60 nm long) and ran from 26.9 ps (fast, -40 C) to
49.6 ps (slow, 125 C). The pump switches' turn-on, which the delay must outlast, hardly moves with temperature
(14.3 to 23.5 ps, slowest at the slow corner at -40 C), because the switches run with their sources near 0.4 V and
little gate overdrive. The chain now passes its rising edge through an NMOS with its gate at `vdd`, which slows
at low temperature as the switches do. A single-fin pass device gave 33 ps of delay for each fF on its output,
so it has two fins.

## Pump current bench without an operating point at typical

After the reset delay was changed, two of the twelve runs of the pump current bench (0.50 V and code 3) found no
operating point at the typical corner. The phase detector's reset loop gives the operating point a metastable
solution, so convergence depended on small changes anywhere in the deck. The bench now drives the pump's switch
inputs from kit inverters with the phase detector left out, and every run converges at all three corners.

## Charge of an aligned cycle

With the leak removed, the pump still delivers a net charge in every cycle with the clocks aligned, and the loop
offsets its phase until the widths of `up` and `dn` cancel it. The pfd bench prints it as time at the pump current
(`zero_charge_ps`): -17.1 ps at typical, -12.3 ps at the slow corner (125 C) and -22.8 ps at the fast corner
(-40 C), always toward `dn`. At typical it is close to the 19.5 ps by which the feedback lagged in the settling
run, which has not been rerun there since the leak was removed. At the slow corner the settling run now settles
with the feedback 14.7 ps late and a drift of 0.45 ps, against 45.8 ps early before (lock bench, settling run). It comes from the switches' edges: when `up` and `dn` rise together, `sd` dips by 70 mV and `su` rises by
40 mV before both settle, and the filter refills `sd` (typical, 25 C). This stays open.

## Regulator over the control window, and the crossings

### Regulator rows judged at 0.40 V alone

The regulator rows read the 0.40 V segment of the ldo bench, while the loop may lock anywhere from 0.30 to
0.50 V. The segments at 0.30 and 0.50 V carried control tones only, and the supply tones and the 10 mV supply
step sat in the 0.40 V segment. At the slow corner the bandwidth at 0.30 V was 100.05 MHz, taken against the
40 MHz tone. Each of the three segments now carries both sets of tones and its own supply step, and the rows take
the least bandwidth and the greatest peaking and rejection over the three points. The ring draws least current at
0.30 V, so the output pole is lowest there, and the bandwidth goes as that pole over k. The decap was cut from
25 to 15 pF, which gives 132 MHz at the slow corner and 0.30 V. A cut in k would have bought the same bandwidth
at a smaller margin against complex poles at the fast corner and 0.50 V, because the bound on k rises only as the
square root of the output pole.

### Settling of a control step read as a tone

Measured with a plain rectangular window 8 ns after the 100 mV control step, the 0.30 V segment at the slow
corner read -1.15 dB at the 20 MHz tone and a supply rejection of -30.9 dB at 60 MHz. With the supply tones cut to
a third, the 60 MHz reading stayed near 80 uV, so it did not come from the supply. It was the slow part of the
settling after the step leaking into the lowest bins. The tone windows now carry a Hann window, under which tones
two bins apart stay orthogonal. The 0.40 V figures moved by less than 1 %, and at 0.30 V the same circuit reads
82 MHz against its 20 MHz gain.

### Reference current at the crossings

The reference sets n Vt ln 8 across its resistor, so its current rises with temperature and falls as the resistor
grows. The sign-off corners pair 125 C with resistors 20 % high and -40 C with resistors 20 % low, and the two
cancel: the pump's branch carries 9.9 to 11.4 uA there. At the crossings it carries 6.4 uA (ss, -40 C) and
17.2 uA (ff, 125 C, 0.665 V), outside the 8 to 13 uA of its own row (`make crossings`, schematic). The pump
current and the regulator's amplifier current follow it. Holding it inside the window needs a share of current
that falls with temperature in the reference, which moves every consumer's bias, so it was not done here and the
two cases stay listed as misses.

### Regulator bandwidth cold at the slow corner

At the slow corner and -40 C the ring draws only 154 uA at 0.30 V, and the regulator's bandwidth there is
101.1 MHz against the 100 MHz of its row (`make crossings`, schematic). The row is met with 1 % to spare.

### Passives crossings refused

`signoff sim` with `--at rscale=0.8 --at cscale=0.8` refuses every bench with "the deck of bench ... never uses
{cscale}, which this row or its corners set". The designed resistors and capacitors sit in the cells, and the tool
reads the bench deck alone, so the two cases of passives against transistors are listed as failed runs in
`doc/crossings.rst`.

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

## Bench run time

### Buffer duty read before the bias settled

The buffer bench started its slicer input at zero and read the duty from 24 ns. The input settles through
300 kohm on 20 fF, which is 8.6 ns at the slow corner with resistors and capacitors 20 % high. There the clkn duty
read 50.81 % at 24 ns and 50.73 % at 42 ns (band 3 alone, run by hand to 44 ns, schematic). The bench now starts
the slicer input near its settled bias with `.ic` and reads the duty from 12 ns. Runs by hand to 18 ns moved the
duty by less than 0.01 % after 12 ns at the three corners.

### Large steps at clock edges

A 10 ps largest step in the divider bench at 300 MHz, and 4 ps at the fast corner, stopped the run with a time step
too small at the clock driver's edges. In the reference bench a 200 ps largest step in the supply ramp run did the
same at the start-up of the enabled copy. The divider keeps 2 ps at 300 MHz and the reference 20 ps.

### Divider window at 300 MHz

Four input cycles before the 300 MHz window were too few at the typical corner: the last stage rose twice in a
window of eight cycles and the division check failed. The bench keeps eight cycles before the window.

## Run time of the ring benches

### Ring benches over the CI budget

One `signoff run` summed to about 210 minutes of CPU against the 120 that CI allows, and the vco bench alone took
576 to 729 s a corner for its three temperature runs (`signoff sim`, user CPU on a busy machine). It held the step
to 1 ps, gave every run 3 ns to settle before the band counter started, and took the tuning curves at seven control
voltages. The rows read the points at 0.30, 0.40 and 0.50 V, and the band gains read 0.38 and 0.42 V. The bench now
runs at 2 ps, starts the counter after 2 ns and drops the points at 0.35 and 0.45 V, which only the tuning-curve
plot used. Every tuning point stayed within 0.6 % of the old run at typical and both temperature ends, and within
1.4 % at the slow corner. Band 0 at 0.30 V, which is read first after the shorter settling, moved most. The 0.30 V
runs keep their 14 ns after the counter starts. The pushing runs keep their 3 ns of settling and 8 periods, because
the ring supply is still moving at 2 ns at the slow corner. Over 4 periods from 2 ns they read 0.0201 %/% there
against 0.0177 %/%.

At the slow corner and -40 C band 3 now finishes its two cycles at 0.30 V 0.1 ns inside the stop, which it did not
reach with the old deck, so the lowest frequency there reads 0.466 GHz in place of 0.616 GHz. The 0.38 V run at that
end finds no operating point (gmin and source stepping and the transient operating point all fail, with a singular
matrix in the buffer), with the old deck and the new one, so `signoff sim` reports the three band rows of the slow
corner as not measured. This stays open.

The vco bench now takes 206 to 244 s a corner on the same machine. The ldo bench ran at 2 ps with the sparse solver,
for 188 to 202 s a corner. With KLU and 5 ps steps it takes 86 to 91 s, its bandwidth and supply rejection moved by
less than 0.2 % at the three corners and its peaking by at most 0.013 dB (schematic).

### Preset hold read the tap's settling tail

The pump bench raised preset with `vctrl` at 0.30 V and began the hold test 198 ns later. At the slow corner
`vctrl` was still 2.8 mV short of the 0.46 V tap then, so `preset_shift_mv` read 2.74 mV against at most 3 mV,
nearly all of it the end of the settling and not a shift caused by the switching pump. The test now starts from the
tap's operating point with preset high, which needs no clocks because both pump currents go to the dummy node, and
the figure is 0.004 to 0.009 mV at the three corners. The settling times onto the taps are no longer printed.

## Singular operating points after the bias change

With the pump's bias branch made flat with temperature, KLU found the operating point singular in two decks: the
vco bench at the slow corner at -40 C (an internal drain node of the buffer) and the model bench's loaded-tap point
of the pump deck at the fast corner. Gmin and source stepping failed in both, and the transient operating point
stopped with a time step too small. Both decks now carry a 1 TOhm shunt on every node (`rshunt`), which draws
under 1 pA at 0.7 V and gives the same frequencies and currents to the printed digits where the old decks ran.

## Lock-within-one fault missed by the near-target case

After the parameter files were regenerated, the near-target case (target 3 % beyond band 0 at the pump's headroom
limit) read counts of 30 and 31, because the loop stops a little below that limit, where the ring is 4 % short.
Logic that declared lock on a count within one of the target then saw no four successive such counts and passed the
case. The case now puts the target 2 % beyond band 0 at the limit, which reads 31 where the loop stops; the clean
logic reports `search_fail`, and lock within one is caught.

## Lock at typical lost after the pump and regulator repairs

With the tap-node leak removed and the regulator capacitor at 15 pF, the lock bench no longer locks at typical
(trial runs, schematic). The settling run first stopped at 76 ns with a time step too small in the kit reference
inverter, which a lower charge tolerance (`chgtol`) cured. It then settled at 24.0 to 24.2 ps, with single cycles
beyond the lock criterion's 25 ps, because the pump's net charge in an aligned cycle is no longer offset by the
leak. The transistor run left lock by up to 198 ps, where the same run with the former 25 pF capacitor held within
20 ps. Starting the pump's replica node at `vctrl` locked the settling run but not the transistor run. Not mended
yet: the aligned-cycle charge of the pump and the transistor run with the 15 pF regulator are open.

## Transistor run left lock in its first cycles

With the start of the previous runs, the transistor run at typical was 111 ps off the settled error at the
first judged edge and 198 ps at worst (lock bench, schematic). The dn output of the phase detector, set by the
dividers' start-up edges after the supply ramp and held until the first reference edge, took 7.7 mV from vctrl,
and the supply ramp itself coupled 5.7 mV out of it. At the ring's 27 GHz/V a millivolt on vctrl moves the
feedback by about 40 ps a cycle. The pump's 500 fF dummy node started at zero and took over 10 ns to reach vctrl,
so each switching of the steering gates shared its charge with vctrl and took a further 0.5 to 0.8 mV a cycle.
The run now starts the dummy and replica nodes at vctrl, gives the reference a single pulse 30 ps after each
start-up feedback edge, so the phase detector holds no state when the periodic reference takes over, and
corrects the filter start and the reference timing over three short runs up to the aligned edge. In a trial at
typical with the earlier settled figures, the ten judged cycles then held within 1.6 ps of the settled error.

## Skew of the phase detector's complementary outputs

The pfd bench's aligned cycle delivered -0.067 to -0.17 fC towards `dn`, which is -11.7 to -22.8 ps of pump
current at 0.40 V and reached -23.6 ps at the fast corner, -40 C and 0.50 V (pfd bench and runs of the same
circuit by hand at 0.30 and 0.50 V, schematic). The bench measured a settled pump. Its operating point holds `vctrl`
at the start value, so the replica node `nr` starts within 1.1 mV of it, and three successive aligned cycles agreed
within 0.2 %. Decks run by hand that drove the pump alone split the charge at typical, 125 C and 0.40 V:

| Pump driven by | Charge of one aligned cycle |
|---|---|
| the recorded phase detector outputs | -0.114 fC |
| the same, both current sources cut off | -0.119 fC |
| the same, `up` side alone and `dn` side alone, sources cut off | -0.057 and -0.063 fC |
| `up` and `dn` as recorded, complements made their exact mirror | +0.015 fC |
| kit inverters with aligned complements, 60 ps pulses | +0.008 fC |
| the same, complements 3 ps late or 3 ps early, sources cut off | -0.138 or +0.154 fC |

The up/down current mismatch of 0.4 % accounts for +0.002 fC. Nearly all of the charge is moved by the steering
gates and not by the currents. The phase detector drove `upb` and `dnb` 1.5 to 4.0 ps after `up` and `dn`, because
node `a` carries the keepers and the reset gate inputs while node `b` carries only its driver. When the two gates of
a steering pair skew, the charge that they couple onto `su` or `sd` leaves through whichever path is on at that
moment, so each late complement edge moved charge from `vctrl` to the dummy node.

`b` now drives copies of the keeper and reset gate inputs, as two idle inverters, and a weak cross-coupled pair
pulls the crossings of each output and its complement together. The charge of an aligned cycle is now -3.2 to
+4.0 ps of pump current at every corner, both temperature ends and 0.30, 0.40 and 0.50 V (pfd bench, schematic),
and the row `aligned_charge` holds the largest of the three points to 5 ps. The lock bench's settling run at typical
now settles at 4.9 ps with a drift of -1.6 ps, against 24.0 ps before, and at the slow corner at -1.8 ps with a
drift of 0.16 ps, against 17.0 ps. Its transistor runs still hold only within 197 ps (typical) and 128 ps (slow) of
those errors (lock bench, schematic).

Either change alone was not enough in runs by hand: a cross-coupled pair alone left -0.043 to -0.13 fC at 0.40 V,
and the load copies alone -0.009 to -0.041 fC (-6.0 ps at the fast corner, -40 C and 0.40 V). The load copies were
first gate capacitors with every other terminal on a supply, which gave singular-matrix warnings at their internal
nodes during gmin stepping, so they are inverters with their own output nodes.

With the complements now a little ahead, the up current overshoots as `su` empties into `vctrl` (to 14.4 uA against
8.1 uA at the fast corner and 125 C), and the turn-on measure waits until that overshoot is within 10 %. The reset
margin there fell from 1.70 to 1.57 against the 1.5 of its row (pfd bench, schematic).

## Pfd bench run time

The pfd bench ran 15.6 ns at 0.5 ps steps, 91 to 113 s of CPU for each temperature end. The operating point already
starts the pump settled, so the two aligned run-in cycles were dropped, and the reference period is 1 ns, because
the pump's switch nodes settle within 200 ps of an edge. The charge windows are 0.7 ns long. Steps of 1 ps
moved `lag_ps` by 0.14 ps and the dead-zone figure from 5.0 to 7.8 % at typical and -40 C, and steps of 2 ps moved it
to 14 %, so the steps stay at 0.5 ps. KLU gave no gain there. The bench now also runs the aligned cycle at 0.30 and
0.50 V, at 1 ps steps, which move that charge by about 0.1 ps. It takes 33 to 36 s of CPU a run.

## Bench CPU within the CI budget

### Ring of the model bench read before it settled

The ring deck of the model bench let the buffer's input bias settle from zero for 4 ns and then read 0.30 V over
3 ns. The coupling capacitor's bias settles through 300 kOhm on 20 fF, so the ring's frequency was still falling in
that window, and the 0.30 V points read 0.2 to 1.1 % above the frequency of a ring held at 0.30 V for 24 ns (band 3
and band 7, typical and slow corners, schematic). The deck now starts the buffer's input at its bias (`.ic`), reads
from 2 ns and gives 0.5 ns after each supply step. From 0.40 V up the windows of the faster bands are shortened in
proportion to their period. Shortened windows at 0.30 and 0.34 V as well left bands 0 to 3 with fewer than two
periods there in a run of the slow corner at -40 C, which `make drift` needs, so those two points keep the old
window lengths. That run now resolves as many of its low points as the old deck did.

The 0.30 V points now lie within 0.3 % of the held ring, and the 0.34 V points within 0.15 % as before. Against the
old deck the 0.30 V points moved by -0.2 to -1.1 %, the other frequencies by at most 0.3 % and the ring current by
at most 0.4 %. The ring run takes 41 to 43 s of CPU a corner in place of 61 to 62 s (runs side by side on one
machine).

The calibrated pump code of a loop row moves by one step when the count of the ring's output in a calibration
window crosses an integer, so a change of 0.1 % in a ring point can move one row's bandwidth by a code step (25 %).
With the new ring deck band 1 at 375 MHz moved from code 1 to 2 at typical, so the least loop bandwidth went from
9.32 to 9.82 MHz, and band 3 at 500 MHz moved from code 6 to 5 at the slow corner, so the greatest went from 18.8
to 18.5 MHz (model).

### Band counter runs of the vco bench at 4 ps

The vco bench's tuning runs now take steps of up to 4 ps. Against 2 ps, every tuning point stayed within 0.5 % at
the three corners and both temperature ends, except band 4 at 0.30 V at the fast corner and -40 C (1.0 %), whose
period is read in the first cycle after its band switch. The lowest and highest frequency moved by at most 0.27 %
and the overlap not at all. The pushing runs keep 2 ps, because they read a difference of 0.004 to 0.18 % between
two runs.

### Pump and regulator benches

The preset hold of the pump bench gave each frequency error 30 ns, 1.3 cycles of phase slip, where 1.05 cycles
already pass every phase. With 24 ns windows after 6 ns of aligned cycles the run is 54 ns in place of 70 ns, and
`preset_shift_mv` read the same to the printed digit at the three corners.

The pump current bench read each current from 0.3 ns after its switch over 0.28 ns, though at typical it settles
within 0.1 ns. It now reads 0.1 ns after the switch over 0.18 to 0.2 ns, in runs of 0.9 ns in place of 1.6 ns. At
the three corners the mismatch moved by at most 0.05 points, the code span by at most 0.04 % and the largest code
step by under 0.01 %.

The regulator bench takes steps of up to 8 ps in place of 5 ps. Its bandwidth moved by at most 0.17 % and its supply
rejection by at most 0.08 dB at the three corners, where steps of 10 ps moved the rejection at the fast corner by
0.5 dB.

## Transistor run start at the slow and fast corners

The start that held the typical run failed at the other corners (lock bench, schematic). At the fast corner the
phase detector's reference half powered up set during the supply ramp, so `up` stayed on until the first feedback
edge that the dividers sent 3 ns later and put 9 mV onto `vctrl`; the latches now start idle (`.ic`). At the slow
corner the dividers counted their first edges differently whenever the filter start changed, so the aligned edge of
one short run was no longer a regular edge in the next; each run now finds its own regular edge and is aligned
afresh when it moved. Correcting the difference of `vctrl` and `vmid` at the aligned edge needs a start change
grown by exp(t / 3.35 ns), up to 45 mV at 6 ns, which itself changed the dividers' start-up, so only the filter's
charge is corrected and the model starts from the departure that is left. With these changes the ten judged
cycles held within 20.1, 10.5 and 19.5 ps of the settled error at typical, slow and fast (trial runs of the
transistor part with the settled figures of the previous runs).

## Buffer bench window at the slow corner and -40 C

In the crossings run at the slow process corner and -40 C, band 3 of the ring runs at 2.33 GHz at 0.40 V, and the
fifth rising edge of `clkn` after 12 ns came after the 14 ns end of the run, so the buf bench printed no duty or
swing there. The run now ends at 15 ns, which holds five periods of each output at that crossing (buf bench,
schematic: duty error 0.44 %, swing 103 %).

## Buffer self-bias still settling in the transistor run

After the start-in-lock repairs, the model agreement read 21.0 % at typical and 20.9 % at the fast corner against
the row's 20 %, with the transistor loop pulling the error back faster than the model (lock bench, schematic). The
filter charge of each judged cycle, read from `vctrl` and `vmid` in the middle of the cycle, matched the pump
current times the error within about 0.7 ps, so the pump side agreed with the model, and the settling run, whose
ring is in the phase domain, followed the model within a few percent. A run of the transistor regulator, ring,
buffer and dividers at a fixed `vctrl` (the lock-point deck, run by hand to 30 ns at typical, schematic) showed why: the output
frequency fell by 420 ppm between 5 and 20 ns with `vreg` flat to 0.1 mV, while the buffer's input settled from
341 to 350 mV with its 300 kOhm and 20 fF self-bias. A 1 mV step of `vctrl` at 8 ns moved the frequency by
26.6 MHz at once, as the characterised gain of 27.2 GHz/V says. So the ring was slowing by itself through the
judged cycles, and the error walked upward by a few ps on top of the loop's response. The start that set the
buffer's input by an `.ic` from its expected swing left it 40 mV low after the supply ramp; a larger `.ic` was taken
up by the start-up transient at typical, and at the fast corner it drove the input lower still.

The lock-point runs and the transistor run now hold the buffer's input through the supply ramp with a weak pull
(20 kOhm, released from 1.5 to 2 ns), a part of the bench and not of the buffer. Each lock-point run estimates where
the self-bias settles, as the input at which the mean difference of the first stage's output and input falls to
zero, and the next run moves the start by what the input still lacked in its first window. In runs of the
lock-point deck by hand (schematic) the frequency then moved by 50 ppm or less between 4 and 14 ns at typical and
at the fast corner.

With the buffer held, the lock bench read a model agreement of 15.4 % at typical and 3.57 % at the fast corner, but
24.1 % at the slow corner, where it had read 9.36 % (runs of 2026-12-21, schematic). There each judged cycle moves
0.79 to 0.85 of the charge of the pump's DC current over the width of the error, so the transistor loop pulls back
more slowly than the model; the buffer's drift had offset that before. Not mended: the model's phase detector gain
is still the DC current (doc/attempts/model_agreement.md).

## Duty bench

### Slicer started from its operating point with the offsets

The first duty bench started each mismatch sample's coupling capacitor from the slicer's DC self-bias point, found
by an operating point of the buffer with the sample's offsets, plus the shift that the ring's swing gives without
mismatch. At typical the 2 ns runs then read sample 14 at 48.40 and 52.05 % against 49.31 and 51.14 % from the
same sample run to 20 ns (duty bench, schematic): the operating point moved the bias 7.6 mV down where the running
slicer settles 3.4 mV up, because with the ring's full swing on it the bias follows the mean of the first stage's
output, not its trip point. The operating point also failed for one sample until the cross-coupled pairs were
given a node set. Every sample now starts from the coupling voltage of the settled run without mismatch, and its
duty is moved to where the bias would settle, with the bias loop's gain and each output's slope measured on two
nominal runs 5 mV apart. Sample 14 and sample 4 then agreed with their 20 ns runs within 0.02 %, and within
0.05 % once the samples were shortened to 1.7 ns with the divider's input as the load.

## Phase detector set during the settling run's supply ramp

The settling run starts from `uic` with the macro supply ramping from zero and the phase detector's latches at
zero, and nothing sets their state. In the CI run on 4229f9a (steps of up to 20 ps) `up` rose at about 0.75 ns,
during the ramp, and stayed on until the first feedback edge near 4.7 ns at every corner, so `vctrl` stood 12 to 16
mV above the middle tap when the first reference edge came: the run did not start from the preset voltages. With
steps of up to 60 ps (CI run on 46e5715) `vctrl` met the first reference edge within 3.5 mV of the tap at typical
and slow (an 8 ns rerun at typical showed both halves setting and resetting during the ramp), but at the fast
corner it had risen 12 mV as before. Lock and the
settled error are not affected, because the loop settles from either start, but the start is chosen by the
integration, not by the bench. Started with both halves idle, as the transistor run already starts them, 8 ns runs
at typical and fast (on the inputs of the CI run on 46e5715) showed no pulse during the ramp and `vctrl` within
2.2 mV of the tap at the first reference edge. The settling run now starts both halves idle.

## Regulator poles joined under replica mismatch at k = 0.4

The regulator's gain split was set at k = 0.4 from a root-locus estimate that put the lower bound near 0.27 and no
upper bound from the replica pole. The k sweep with poles taken from the small-signal response (`make ksweep`,
doc/k_sweep.rst, schematic) showed otherwise: from k = 0.5 up the two high poles meet at 8 to 24 GHz at every
corner, and at k = 0.4 a replica load one sigma weak (both load devices 5.55 mV slow) already joins them at the
fast corner with 0.30 V of control (damping 0.99). Below k = 0.3 the first and second poles meet at 0.7 to 3 GHz.
k is now 0.3 (tails 35 and 15 fins, pairs 70 and 30), where all three poles stay real at every corner and point
with the replica load off by a sigma either way. The least bandwidth rose from 132 to 182 MHz (slow corner,
0.30 V) and the worst supply rejection moved from -26.4 to -25.1 dB (ldo bench, schematic).

## Random jitter set by the filter resistor and the regulator, not the ring

The jitter budget gave the ring the largest share and sized its current for it. The estimate of the model bench
(from `.noise` of pump, filter and regulator and from the ring's impulse sensitivity, schematic, on febc70f) puts
the ring at 1.1 to 1.5 ps and the whole at 8.0 to 9.5 ps against the 5 ps limit. R1 gives 5.4 to 7.1 ps and the
regulator's own output noise 5.5 to 6.2 ps. Both reach the output through the ring's gain of 20 to 60 GHz/V.
Inside the loop R1's thermal current is referred to the reference phase by 2 pi N / Icp, and at the worst
rows the calibration chooses pump currents of only 3.5 to 4.9 uA for these gains, so the product Icp R1 that sets
the bandwidth is 7.4 to 15 mV and the in-band phase noise reaches -92 dBc/Hz. Above the loop bandwidth the regulator's 5 to 6 nV per
root hertz at vreg (mostly its PMOS mirror loads and main pair) is multiplied by the same gain. No fix is in the
design yet. The attempts and their figures are in doc/attempts/random_jitter.md, and the row stays in
`signoff/pending`.

## Regulator gain read over 1

The regulator's gain at 0.40 V came out 1.040 at typical and 1.019 at fast from the tone fit, against 0.979 and
0.981 at the lowest tone. The pole fit had dropped a second pole past the tones' reach and kept a single pole whose
residual was 18 times that of two poles. The low-frequency gain now comes from the fit that keeps the second pole
(0.980 and 0.981, model bench, schematic). The three points' data files are named apart, because each run of the
deck deleted the last one's.

## Tolerances that passed a doubled pole

`pytest.approx(x, rel=r)` keeps its default absolute tolerance of 1e-12, so comparisons of times near 1e-12 s
passed almost anything, and a test of the first cycle by hand passed a model that used a regulator pole twice. The
loop tests now compare with `abs=0`.

## Calibration counts with the phase detector held

The phase detector keeps its state while an input is held, so with both inputs held after the down count `dn`
stayed on, the zero count equalled the down count, the step read zero and the calibration failed. The counts now
run up, down, then zero, and before the zero count the reference hold is released for exactly one reference
period, so that one edge resets the detector. The holds change on the falling edge of the reference, when both
inputs are low, because a hold released with its input high passes a false edge.

## A dead pump read as a working one

With no pump current each count still carries a quantisation of one, so the smaller step could read 1 and the
calibration went to code 7 without a word. A step under 2 counts now fails the calibration and sets
`search_fail`.

## Phase detector operating point with its input gates

With the hold gates in the inputs, the aligned-charge run at vctrl 0.30 V stopped at the fast corner and -40 C
("Transient op failed, timestep too small") after gmin and source stepping. The latches are bistable and have no
defined operating point. The pfd bench now sets both halves' `x` and `y` to the reset state by `.nodeset`, the
state that the lock benches set by `.ic`.

## Divider run with five stages

With all five TSPC stages in the div2 bench, a 2 ps largest step stopped the 300 MHz run at the fast corner and
-40 C, and the 0.83 GHz run at typical, with a time step too small at the clock driver. Runs below 1 GHz now take a
1.5 ps largest step.

## Transistor run walked off lock at the slow corner and -40 C

At the slow-and-cold crossing the ten judged cycles went from -15 to +16 ps while the model went from -18 to
-5 ps (agreement 96 to 138 %). The lock-point deck drove the ring's band code from ideal sources, while in the loop
the logic's kit inverters drive it and the ring's switches bounce those lines by 20 to 40 mV. At band 0 the loop's
ring ran 0.13 % slower than the lock point at the same `vreg`, so the run started 1200 ppm off lock. The lock-point
deck now drives band and enable through the same kit inverters, and both decks start the ring on an edge. The
other ring decks still drive the band code from ideal sources, which leaves the ring's fit 100 to 160 ppm fast at
typical and fast and 0.13 % at the slow-and-cold crossing; the lock point takes this up.

## Loop-gain scale read from a drifting run

Once the agreement figure fitted a loop-gain scale, it read 0.80, 0.79 and 0.70 at typical, slow and fast. The
judged transistor run is not at equilibrium when it starts: filter charge, regulator offset, buffer bias and static
error still settle, so the run drifts 2 to 4 ps over the judged cycles without any step, and the fit counted that
drift as slow correction. A second run from the same start with the reference left unstepped now gives the
baseline, and the step response is the difference. The fitted scale is 1.02 to 1.05, and the pump's extra charge
per cycle is 1.00 to 1.05 times its dc current times the extra error (lock bench, schematic). The bench fails if
the two runs depart before the step.

## Pump outputs that match cost the phase detector its margin

Output sources and replicas at 384 and 512 fins brought the worst up/down mismatch of 25 samples from over 70 % to
16 to 20 %, but their drain capacitance sits on the switched nodes: the reset margin fell to 0.89 to 1.29 and the
aligned charge rose to 12 to 20 ps. The drawn output devices were kept, and the mismatch rows stay pending
(doc/attempts/pump_mismatch.md).

## Calibration step run stalled

The cp bench's run of the calibration step stopped with a time step too small whenever its largest step was 10 ps
or more: the kit inverter that drives the reference rings under trap integration from the start of the run, and
neither damping options, a consistent start nor a largest step changed part-way through helped. It runs at 5 ps,
which costs about 120 CPU-seconds a corner.

## Mismatch sample decks that did not converge

At the fast corner the pump sample of seed 16 found no operating point at its first state ("trouble with node
xiref.vn"), and the model bench's pump deck failed the same way at its preset taps. The sample deck now sets the
current reference's core by `.nodeset` and puts 1 Tohm from every node to ground, and the pump deck of the model
bench allows 1000 Newton iterations.

## Long trim chain slowed the pump's answer to a phase step

The trim chain at 16 times the fins and l=960n, meant to narrow the pump current's spread under mismatch, gave a
fitted loop-gain scale of 0.66 at typical in the lock bench. Stepped run less unstepped twin, the pump delivered
0.16, 0.37, 0.71 and 0.91 of its current times the extra error in the four cycles after the step, and about 1.05
after that. Reverting one change at a time (pump amplifier, phase detector gates, trim chain) placed the cause in
the chain, whose slow bias nodes follow the output devices' switching over nanoseconds. Its diodes of l=960n also
fed devices of l=60n, which do not copy in the ratio of their sizes, and that raised the aligned charge at the fast
corner and 125 C to 5.06 ps. The chain is back at its drawn sizes, and the scale is 1.04.

## Lock test case masked by the regulator's map

With the regulator's dc map in the model, the logic bench case `unreachable_near` placed its target 2 % beyond band 0
at the pump's limit as if the ring's supply were `vctrl`. The ring then stopped 3.2 to 5 % short of the target, two
or more counts, so a lock rule that accepts a count within one of the target passed every case and the planted fault
`lock_within_one` went uncaught (CI run on 504d75a). The case now takes the supply through the same map as the
model, the ring stops 2 % short, and the fault fails it.

## Sample sweeps that spent their time before gmin stepping

The pump samples took 12 to 17 CPU-seconds each, 300 to 440 a corner, because at each code change the sweep point
spent its 500 allowed Newton iterations before ngspice turned to gmin stepping, about 30 000 iterations a sweep.
At 100 the sweeps take a third of the iterations and give the same figures within 1e-6. The sweep is chaotic at
those points (seed 5 at the slow corner stops at 50 and at 150 but not at 100), so a stopped sweep is run again at
500. Sweeps that ramp every state change over ten sub-steps, or change one quantity at a time, stopped more often.
The model bench drew the same samples a second time, and again in the fault runs of its rows, so the loop rows of
the samples moved to the pump mismatch bench.

About 90 % of a sweep's Newton iterations still go into the recovery at trim-code changes, even where one trim bit
alone changes with the level and the switches unchanged, so the cause lies in the code change itself, which is not
found. A Gray order of the codes, one bit at a time, one block a code (which stopped most sweeps) and the stock
options `noopiter` (23 % fewer iterations over all 78 sweeps), `gminfactor` and lower `itl2` (two sweeps stopped at
25) were tried. None reached the third of today's cost that the bench's 5 CPU-minutes need, and each moved the
figures slightly (the fast corner's `updown_max_pct` from 116.855 to 116.852 with `noopiter`), so none was taken.

## Reset test that passed without resets

Deleting one reset assignment at a time, 36 of 46 still gave `reset_unknown_bits = 0`, and a gate netlist without
the state reset kept `ldo_en` low and still passed. The test looked at the outputs for unknown bits only, and in RTL
simulation an unknown `if` takes its else branch and an unknown `case` its default. It also ended before the first
count and never ran `warm = 1`. It now checks every reset register, and behaviour over three resets past the first
window, and counts `reset_errors`, which fail the logic bench.

## Lock monitor's count clock started on the wrong level

In the first model runs of the offset case, `lol` came 0.65 us after a 0.2 % offset, about ten times too early. The
stand-in count clock that takes over at the offset started low, which added one edge. It now takes over high, at
phase 0, on a rising edge of the divided clock.

## Calibration decision too slow for the slow corner

The stock flow missed setup by 737 ps at the slow library corner with the 5 % derate, into `trim_q`. The
calibration subtracted the steps, took the smaller, multiplied it by the reference code, compared it with 14
boundaries, added the counts and clamped, all in one 2 ns reference cycle. The decision is now three registered
stages, so it comes three cycles later, and the routed design meets setup with 82 ps to spare.

## Reset test's windows after the lock-monitor rewrite

With the timing constants of the old logic the reset test reported 14 errors ("band 6 or 2 at the second search
window"). The windows of the new monitor start sooner, so band 7 was already in place at cycle 552 against a window
end of 560. The constants were derived again from the new RTL.

## Crossing to the outputs without a bound

The presence detector's `missing` reaches `preset`, `lock`, `lol` and the status read without `ref_clk`, and its only
bound was the 400 ps between the clocks less the 400 ps output delay, which left nothing. It now has its own 800 ps
bound to the outputs, as the reset's release has.

## Pump deck of the model bench at the slow process and -40 C

The model bench stopped at the slow process and -40 C ("Transient op failed, timestep too small", trouble with node
`xiref.vg_d`), so `make drift` could not finish. Every `op` of the deck starts afresh from the nodeset, which held
only the reference's core, and this one failed in every stepping method. The nodeset now also sets the reference's
gate nodes and the pump branch near their running values, and the deck converges at every process corner at -40, 25
and 125 C with the same figures within 0.1 %.

## Calibration step that stopped at its edge

The calibration step had to run at 5 ps steps (about 120 CPU-seconds a corner), because at larger steps the kit
inverter that drove the reference stopped the run with a time step too small. In a deck of its own (bench cp_cal),
with the phase detector's inputs driven by sources, it still stopped, first before any edge and then about 40 ps
after the reference edge. The phase detector's latches started from a metastable operating point (up and dn near
0.62 V), and the default truncation tolerance let the steps grow into the latches' switching. The latches are now
steered to reset by `.nodeset` and `.ic`, the run uses `trtol=1` with steps up to 100 ps, and it takes 7 to 14
CPU-seconds a corner with the same figures.

## Phase detector holds at small steps

The hold runs of the pfd bench took about 25 CPU-seconds a corner and temperature at 4 ps steps. In a deck of their
own (bench pfd_hold), with the inputs from sources and the latches started in reset, the run with the reference held
still stops at the fast corner and -40 C with a time step too small at the hold gate (`xref.holdb`) for most largest
steps of 6 ps and above, whatever the tolerances; the cause is not found, and the deck keeps 4 ps. In the pfd bench,
hold inputs tied straight to ground made the slow corner's operating point at -40 C fail in every stepping method,
while 0 V sources on the same nodes converge, so the sources stay.

## The reference's pump current over its range at the fast-hot-low crossing

make crossings on 19cf349 (schematic) reads `iref_pump_current` 16.2 uA at the fast corner's process with 0.665 V and
125 C, against 13 uA at most. Cause: the pump current's temperature slope was raised so that codes found at one
temperature end still hold the bandwidth at the other (make drift), and the row's range was set for the flatter
reference before it; the sign-off corners (fast at -40 C, slow at 125 C) never meet fast process and heat together.
Not mended yet: the row stays missed at that crossing (signoff/pending, crossings), and the pump amplifier's tail
is not yet checked at the current that code 7 carries there.

## Ring windows without a whole period

At the slow corner and -40 C (`signoff sim signoff/pll.toml model --corner ss_0p665v_125c --at temp=-40`) the model
bench read `loop_bw_low` 6.78 MHz on a665311 (6.59 MHz on ad45b81). The ring deck's windows at 0.30 and 0.34 V are
3 and 1.5 ns in every band, and there the slower bands run at 0.4 to 1.2 GHz, so five bands held one rising edge or
none in a window. The frequency was then written as 0 Hz, as for a ring that does not swing, and the calibration's
counts near the middle tap (0.38 V) interpolated through that zero: band 2 took code 1 at 437.5 MHz. Fix: the
characterisation tells a stopped ring from a window that is too short, and runs a band with a short window again
alone with that window four times as long (sixteen if need be); a window still short, or a stop above a supply where
the band runs, ends the bench with the band and supply named. At that crossing five bands run again and
`loop_bw_low` reads 11.875 MHz (model, schematic, c6a622e); at the three sign-off corners no band needs it.

## Phase detector's skew run started in a latched state

The first deck for the phase detector's skew in the pump samples computed an operating point with both inputs low,
and the latches came up with `up` or `dn` already high, so the first pulse had no rising edge. The deck now ramps the
supply with the inputs low and starts without an operating point, resets the detector with a first pair of edges,
and measures the second (benches/model/pfd_skew.sp, about 0.5 CPU-seconds a sample).

## Pump sample sweeps recovering at every code change

In the pump mismatch bench's sample sweep, most changes of state within one pump code converge in about 4 Newton
iterations, but every change of the trim code and the entry into the calibration hold fail Newton within the
sweep's limit, and ngspice finds the point again by gmin stepping from scratch, about 490 iterations each: 19 such
points take about 9 300 of a sweep's 10 400 iterations (seed 5, typical). A shunt of 10 Gohm or 100 Mohm on every
node changes nothing, so no node floats. Entering the hold with `vctrl` still held costs 600 iterations and opening
the hold afterwards 3, so the hold amplifier's start, not the free `vctrl`, is the hard part there. Not mended: a
cheaper recovery (`noopiter`, `gminfactor`) or a start from the nominal die's solution moves some currents within the
sweep's tolerance, and with `noopiter gminfactor=5` a printed figure moved with them (doc/attempts/ci_cpu.md), so the
sweep keeps ngspice's own recovery and the bench stays near 9 CPU-minutes over the three corners.

## Loss of lock forgotten at the lock timeout

A count 0.05 % slow from the start (logic bench case `slow_drift_second_loss`, model case `drift`, on 61d3a29's
parent) locked, lost lock after about 28 us and locked again, ten times in 300 us at 500 MHz, and never set
`search_fail`. The memory of the first loss was cleared once the next lock had lasted the lock timeout of 32
windows, while the slip of 2 counts took about 125 windows. The loss is now remembered for 65536 reference cycles
of lock-monitor windows, 512 windows of 128, and the same run sets `search_fail` one reference cycle after the
second loss, at 56.7 us. A presence trip neither sets nor clears the memory.

## Band forced during the calibration

With band 6 forced for a calibration, band 0 written during its down count and band 3 during its zero count (logic
bench case `band_forced_calibration`, on 61d3a29), the one decision took its up count in band 6, its down count
across bands 6 and 0 and its zero count across bands 0 and 3, and set `search_fail`. A trim forced during the up
count let the counts run on at the forced code until the decision. A band or trim forced while `cal` is high now starts the calibration again from the middle tap in the
forced band, or skips it with the trim forced, and no decision mixes counts of two bands or codes.

## Calibration counts coarser than a code

With counts of 256 reference cycles the step at the target was 6.5 to 8.7 counts, so one count was 11 to 15 % of it,
wider than the plus or minus 11.8 % of one code, and the code could be off by one on the count's phase alone. The
counts are now 1024 cycles, 2048 at codes 0 to 2, and one count is at most 4.3 % of the step at the window's lower
edge at 500 MHz. The 10-bit window timer would have wrapped a 2048-cycle count to 1024, so the timer has 11 bits,
the counts 12 and the free count 14. The target becomes 5225, and the model's cold starts on the committed parameter
files take 17.1 to 34.9 us against 10.4 to 16.3 us (model runs on 2b8e376 and a665311).

## Model slowed by a count clock on every step

The first count clock of the model's `drift` case was a phase accumulator stepped on every 2 ps step. That one more
process per step made every case of the model about 25 % slower (a cold start at 375 MHz on the typical file took
2.2 to 2.7 CPU-seconds against 1.7), because the simulator's scheduling per process dominates the model's time. The
clock now moves on the feedback edges, and the same run takes 1.8 to 1.9 s.

## Logic power after the counts were widened

The flow bench on 2b8e376, with the wider counts, routed without violation but estimated the logic's power at
0.85 mW against 0.49 mW on a665311, with 14 % more cell area. An OpenSTA estimate of the synthesised netlists with
the flow bench's activities put most of the rise in the combinational logic (0.18 to 0.43 mW), behind the
calibration's decision stages, which reloaded the step, the product and the boundary comparisons from the counts on
every reference edge. They now load only in the decision step: the synthesised estimate falls from 0.66 to 0.44 mW,
and the flow bench on 5dc38e7 gives 0.61 mW.
