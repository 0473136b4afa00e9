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
