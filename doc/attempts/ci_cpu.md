# Attempts on the CPU of one sign-off run

The architecture keeps the CPU summed over every run of one `signoff run` under 120 minutes, so that a 2-core
machine finishes inside CI's 120-minute limit (the project plan, "Runs and CI"). The CI run of 2026-12-21 on 2960f6a
(`.ci/run` on a clean clone, empty HOME, 8 cores) took 155 minutes of CPU. Of the lock bench's 102 minutes, the
settling runs took 55 (648, 1049 and 1592 s at fast, typical and slow), the transistor runs 36 and the lock point
and characterisation the rest. The block benches measured one at a time at typical with `signoff sim --corner
tt_0p70v_25c -j 1` take 689 s together (vco 189, cp 152, pfd 119, div2 79, ldo 62, buf 34, cp_currents 33, iref 15,
leak 5).

CPU seconds measured on this machine move by 10 to 15 % with its load: the same 150 ns deck took 160 s alone and
183 s beside five other runs. Every comparison below is of time points and Newton iterations, which do not move with
the load, unless it says otherwise.

## Settling run: integration settings (150 ns of the typical settling run, schematic)

The deck of the CI run at typical (band 4, code 3), cut to 150 ns, which holds the acquisition from the tap:

| Setting | Time points | Rejected | Iterations | Result |
|---|---|---|---|---|
| trap, steps up to 10 ps (as in CI) | 30850 | 4973 | 86989 | reference |
| gear, steps up to 10 ps | 37898 | 7242 | | 23 % more points: not taken |
| gear, steps up to 20 ps | 32100 | 7282 | | not taken |
| trap, `trtol=20` | 30850 | 4973 | 86989 | no effect: with XSPICE devices in the deck ngspice sets its own `xtrtol` of 1 |
| trap, steps up to 20 ps | 24807 | 4997 | 75095 | taken |
| trap, steps up to 20 ps, `itl4` 30 or 100 | 24807 | 4997 | 75095 | no effect |
| trap, steps up to 20 ps, `set xtrtol=7` | | | | stopped at 4.62 ns, time step too small at the reference's kit inverter |
| trap, steps up to 20 ps, `set xtrtol=3` | 12846 | 2401 | 82164 | stopped at 103 ns, time step too small at the same node |

Steps of up to 20 ps were tried once before and not taken, because at the fast corner the run acquired with a
different sequence of cycle slips and ended 1.6 ps from the 10 ps run. At typical, over the whole 331-cycle run of
the CI deck, every cycle's error lay within 0.1 ps of the 10 ps run. The difference at the fast corner lies in the
slips of the acquisition, which both step limits resolve but in a different order, and the 10 ps run had not
settled at its end either (its error was still moving by 1.1 ps across the last 16 cycles). Steps of up to 40 ps
were not taken: the holds that hand the frequency to the oscillator track with a 5 ps time constant, and trap with
a step of 8 time constants returns their error with the opposite sign at 60 % of its size each step.

## Settling run: ended once settled

The run had a fixed length: 1.3 times the cycles that the loop model needs to come within 2 ps of its static
error, plus 8, plus the 16 judged cycles. It is now driven through ngspice's pipe mode, paused every 8 cycles
from where the model is within 5 ps of settled, and ended at the first pause where the mean error of its last 16
cycles lies within 1 ps of the 16 before; the fixed length remains the most that it runs. Run at typical on the
inputs of the CI run on 2960f6a (band 4, code 3, same fit and start; the settling deck run by itself without the
logic, schematic), with steps of up to 20 ps: it ended at 262 of the 331
cycles after 688 s of CPU, with a settled error of 4.14 ps and a drift of -0.37 ps over its last 16 cycles. The
run to 331 cycles had settled at 2.62 ps, so ending at 262 cycles leaves the settled error 1.5 ps from where it
would still go. At the fast corner (band 7, code 2, the same way) the loop slips cycles until about cycle 72 and then settles with about 20
cycles a time constant. With the most cycles at 1.3 times the model's, it ran all 188 cycles, 588 s of CPU, and
ended with a settled error of -0.62 ps, a drift of 2.0 ps over its last 16 cycles, and a change of 6.7 ps between
the means of its last two windows of 16: it passed the lock criterion but had not settled. The most cycles are now
1.6 times the model's, so that the fast corner can run until it is flat; with the logic in the deck it was flat
after 225 cycles in the CI run on 4556f4b.

## Transistor run: fewer and shorter start runs

Of the three short runs that align the start, the third moved the reference by 0.003 ps at typical and 0.017 ps at
slow in the CI run, and each ran to 7.5 ns although the aligned edge lay near 3 ns. The runs are now driven through
the pipe as well: each pauses 0.3 ns past the aligned edge and already carries the judged run's reference, so the
first after the first correction that lands within 1 ps of the settled error is resumed as the judged run. Run at
typical on the settling and lock-point results of a whole lock bench run (band 4, code 3, schematic): two start
runs, the second at 0.20 ps and continued; 516 s of CPU for the transistor run against 732 s in the CI run, with a
hold of 21.5 ps, a spur of -70.6 dBc and a model agreement of 11.0 %.

## Whole CI run after these changes

`.ci/run` on a clean clone of 4556f4b with an empty HOME, 8 cores, 2026-12-21: SIGNOFF OPEN, exit 0, in 36.5
minutes and 126.6 minutes of CPU (user 125.8, system 0.8; the whole `.ci/run`, building and script tests
included), against 155 minutes on 2960f6a. The lock bench took 1421, 1756 and 1377 s at typical, slow and fast:

| Corner | Characterisation | Settling run (cycles) | Lock point | Transistor run | Total |
|---|---|---|---|---|---|
| typical | 116 s | 742 s (262) | 117 s | 446 s | 1421 s |
| slow | 113 s | 1082 s (391) | 115 s | 446 s | 1756 s |
| fast | 115 s | 702 s (225) | 116 s | 444 s | 1377 s |

Still 6.6 minutes over. What is left to try: the ring characterisation runs nine times in one sign-off run (the
model and lock benches at each corner, and the model bench again at each corner for the circuit fault), about 80 s
each, with a start-up of 2 ns for every band that one run through the bands would share; the closed-loop model
runs of the model bench: one run of the model bench at typical (`signoff sim --corner tt_0p70v_25c -j 1`, alone on
the machine) took 140.5 s of CPU, of which 107.2 s in ngspice; each calibration of a band in `build/rtl/pll_model`
takes about 0.84 s and each cold start about 2.0 s, and the bench runs six times in one sign-off run (three corners,
and again for the circuit fault); and the block benches, which take about 35 minutes over the three corners.

## The same work run again

`.ci/run` on clean clones of be05435 and d56ff21 (documents, and a refactor of the bench's pipe driver that left
every figure the same to the printed digit) took 126.2 and 118.3 minutes of CPU, 37.0 and 33.1 minutes, with the
same items passed and the same lock figures. In the run on d56ff21 the lock bench took 1278, 1607 and 1282 s and the
model bench 100 to 103 s of ngspice CPU a corner, against 1421, 1756, 1377 s and 111 to 115 s on 4556f4b: the same
work ran about 8 % faster on this machine. One run under 120 minutes is not a margin, so `ci-cpu` stays open.

## Longer steps where the step limit sets the time points

The ring's characterisation and the lock bench's transistor runs took their maximum step at nearly every point: a
lock-point run of 8 ns at 1 ps held 8019 points. Both were run with longer steps on the inputs of the lock bench
runs of this change (the lock bench at each corner with `signoff sim --corner NAME -j 1`, schematic). CPU seconds
below come from runs beside others and move with the load; the iterations do not.

| Run | Maximum step | Result |
|---|---|---|
| ring characterisation, typical | 2 ps | reference: 75.5 s |
| | 4 ps | 43.4 s; every point within 0.31 % of 2 ps, those in 3.0 to 4.0 GHz within 0.07 %. Taken |
| | 6 ps | 28.4 s; not taken, too near the failure below |
| | 8 ps | stopped with a time step too small at `ring_out` |
| lock point, typical | 1 ps | reference: 24403 iterations |
| | 2 ps | 13254 iterations, frequency 58 ppm from 1 ps |
| | 3 ps | stopped with a time step too small at the bias |
| lock point, fast, eight control voltages 0.37 mV apart | 2 ps | six of eight stopped with a time step too small on the first divider's edge |
| | 2 ps with `reltol=1e-4`, `trtol` 1 or 2, `cshunt`, gear or the sparse solver | each stopped in one run or more |
| | 1.5 ps | all eight finished; 17054 iterations, frequency 19 ppm from 1 ps. Taken |
| lock point, typical and slow, four voltages each | 1.5 ps | all finished |
| lock point and transistor run, fast at three control voltages, typical, slow | 1.5 ps | all finished: hold 22.1, 21.6 and 18.0 ps at fast, typical and slow against 22.1, 21.5 and 18.0 ps at 1 ps in the CI run on d56ff21; model agreement 5.4 to 15.8 %; 31 % fewer iterations |

The model bench with the 4 ps ring gave bandwidths of 9.810 and 15.392 MHz and a margin of 64.05 degrees at typical,
against 9.817, 15.416 and 64.05 at 2 ps. The lock bench's cold start at typical chose trim 4 in place of 3 for band 4
at 437.5 MHz: the count difference of that calibration lies on a step of the code, and the ring's frequency moved by
under 0.1 %.

## Tried on the settling run and not taken

- Steps of up to 40 and 60 ps between edges, with the feedback's frequency holds slowed to 50 ps so that trap stays
  stable on them: 7 and 10 % fewer iterations over 250 ns at typical. Run whole at the three corners it ended after
  the same number of cycles with settled errors 0.1 to 0.25 ps from the 20 ps runs, and CPU 1 to 11 % lower,
  within the spread of the load. Not taken at first for so little; taken with 60 ps after the CI run on 20f7b46
  below.
- `reltol=2e-3`: 16 % fewer iterations over 250 ns at typical. Not taken, because it loosens the Newton tolerance on
  the filter's charge, which sets the static phase error that the run measures.
- A `.save` of the written vectors alone: no change in time points or iterations.

Each cycle of the settled loop at typical holds about 256 time points: about 100 at the rising edges (phase
detector and pump), 60 at the falling edges and 95 at the 20 ps limit between them. The run's length follows from
the loop: it starts with both filter nodes at the middle tap, which at the slow corner lies 16 mV below the lock
point, and the charge of the 40 pF capacitor settles with the filter's zero, about 58 reference cycles a time
constant there.

## Whole CI run after these changes

`.ci/run` on a clean clone of 4229f9a with an empty HOME, 8 cores, 2026-12-21: SIGNOFF OPEN, exit 0, the same items
passed as before (spec 33 of 40, every failure under a pending row; faults 3 of 3), in 28.1 minutes and 100.5
minutes of CPU for the whole `.ci/run` (user 99.8, system 0.7). `make test` printed 99.1 minutes of CPU for its
sign-off run alone. The lock bench took 1111, 1339 and 1046 s at typical, slow and fast:

| Corner | Characterisation | Settling run (cycles) | Lock point | Transistor run | Total |
|---|---|---|---|---|---|
| typical | 78 s | 631 s (264) | 73 s | 329 s | 1111 s |
| slow | 59 s | 991 s (391) | 61 s | 227 s | 1339 s |
| fast | 73 s | 597 s (225) | 58 s | 318 s | 1046 s |

With the 7 % by which this machine's CPU time moves between runs of the same work, one sign-off run stays under
110 minutes, so `ci-cpu` was taken out of `signoff/pending`. The duty bench and the jitter estimate that come next
must fit into the 20 minutes left.

## The duty bench and its fault added

`.ci/run` on a clean clone of 20f7b46 (the duty bench at the three corners and the buffer-driver fault added), 2026-12-21,
8 cores: SIGNOFF OPEN, exit 0, spec 36 of 40 (every failure under a pending row), faults 4 of 4, in 32.4 minutes
and 122.9 minutes of CPU for the whole `.ci/run`, 120.7 of them in `signoff run`. The duty bench took 161 to 165 s a
corner, but the lock bench took 1267, 1576 and 1221 s against 1111, 1339 and 1046 s on 4229f9a with the same work
(its settling run at typical 806 against 631 s for the same 264 cycles): with more runs beside it, every run took
more CPU. So the budget moved over by its own spread, and two cuts followed:

- The duty bench loads the buffer's divider tap with the divider's 8 gate fins, as the model bench's ring run does,
  starts its settled run near the settled bias and runs it to 12 ns, and judges each sample over 0.5 to 1.7 ns: 95
  to 106 s a corner (`signoff sim --corner`, three corners side by side).
- The settling run takes steps of up to 60 ps between edges (above: the same cycles and settled errors within
  0.25 ps at the three corners on the same inputs).

`.ci/run` on a clean clone of 46e5715 with these cuts, 2026-12-21, 8 cores: SIGNOFF OPEN, exit 0, spec 36 of 40, faults
4 of 4, in 26.9 minutes and 103.5 minutes of CPU for the whole `.ci/run`, 102.1 of them in `signoff run`. The lock
bench took 1027, 1262 and 980 s (settling runs 604, 858 and 585 s for 264, 391 and 225 cycles), the duty bench 91
to 96 s a corner. Against the 120 minutes that leaves about 15 %, which is about the spread that the load alone
gave between the runs on 4229f9a and 20f7b46. The jitter estimate still has to fit into it.

`.ci/run` on a clean clone of 976c728 (the settling run's phase detector started idle), 2026-12-21, 8 cores: SIGNOFF
OPEN, exit 0, spec 36 of 40, faults 4 of 4, in 28.1 minutes and 106.9 minutes of CPU for the whole `.ci/run`, 105.5
of them in `signoff run`. The fast corner's settling run was flat after 217 cycles in place of 225.

## The jitter estimate added

The model bench now runs the ring's kick transient and the `.noise` decks of pump, filter, regulator, buffer and
dividers at each corner, and again in the pump fault's rerun: 26 to 42 s a corner on the machine below, most of it
in the buffer and divider bound.

`.ci/run` on a clean clone of 6749ca4 (jitter estimate, regulator at k = 0.3), 2026-12-21, 8 cores, empty HOME:
SIGNOFF OPEN, exit 0, spec 36 of 40, faults 4 of 4, in 13.9 minutes and 52.5 minutes of CPU for the whole
`.ci/run`, 51.7 of them in `signoff run`. This machine was faster than that of the runs above: the settling runs
took 289, 412 and 265 s for 264, 391 and 217 cycles against 604, 858 and 585 s for 264, 391 and 225 on 46e5715
(2.1 times per cycle), the lock bench 506, 609 and 488 s against 1027, 1262 and 980 s, and the duty bench 42 s a
corner against 91 to 96 s. Scaled by 2.0 to 2.2 the run would take about 105 to 114 minutes on the earlier machine,
under the 120 minutes by 5 to 12 %.

## The calibration, the pump samples and the logic flow added

The calibration brought the pump mismatch bench (25 fixed-seed DC sweeps a corner), the model rows over those
samples, a calibration-step run and phase detector hold runs. On a clean clone of 504d75a the whole `.ci/run` took
148.5 minutes of user CPU: the model bench drew the samples a second time, and again at three corners in the model
runs of the fault `filter_c1_decade_low`, and each sweep spent 500 Newton iterations at every code change before
gmin stepping. Three changes brought it back:

| Change | Saving |
|---|---|
| loop rows of the samples in the pump mismatch bench, which draws them once a corner | the model bench's 287 to 440 s a corner, and its fault reruns |
| sample sweeps at `itl2` 100, a stopped sweep run again at 500 | about two thirds of each sweep's Newton iterations |
| calibration step in the cp_cal bench, inputs from sources, steps to 100 ps | about 105 s a corner |

`.ci/run` on a clean clone of 6eadbc9 (calibration, samples in the pump mismatch bench), 2026-12-22, 8 cores, empty
HOME: SIGNOFF OPEN, exit 0, faults 4 of 4, 27.4 minutes and 103.8 minutes of CPU for the whole `.ci/run`, 101.8 in
`signoff run`. The lock bench took 838, 988 and 803 s, between the two machines above.

The stock OpenROAD flow of the control logic (bench flow) then added 642 CPU-seconds on one thread, and the logic
bench's new cases about 100 s. `.ci/run` on a clean clone of 2cc6aac, 2026-12-22, 8 cores, empty HOME: SIGNOFF OPEN,
exit 0, spec 44 of 47 with every failure pending, goals 1 of 1, faults 4 of 4, 23.3 minutes and 109.3 minutes of CPU
for the whole `.ci/run`, 106.5 in `signoff run`, with the cp_cal and div2 savings. The lock bench took 833, 951 and
757 s. Scaled to the slowest machine met so far (the lock bench 1.2 to 1.3 times slower there) the run would take
about 130 minutes, over the 120.

## Pump mismatch bench against 5 CPU-minutes

The calibration's design asks the pump mismatch bench to stay under 5 CPU-minutes over the three corners. On
2cc6aac it takes 10.6 (213, 186 and 236 s): the 25 sample sweeps 132, 113 and 156 s, the nominal sweep and the pulse
run about 20 s, and the corner's characterisation for the loop rows about 50 s. About 90 % of a sweep's Newton
iterations are spent recovering at trim-code changes (doc/failures.md).

| Attempt | Iterations of a sweep | Result |
|---|---|---|
| `itl2` 100 in place of 500, a stopped sweep run again at 500 | about 9 300 against 30 000 | taken; currents within 1.1e-7 of the run at 500 over all 78 sweeps |
| every state change ramped over ten sub-steps (pwl tables on the state, steps 0.05 to 0.25) | 4 600 to 51 800 at the nominal, more at the samples | one sweep of 78 stopped at 0.1; not taken |
| switches off, then code, then level, then switches on, inside each state change | 13 800 to 126 000 | not taken |
| Gray order of the codes, one trim bit at a time, one block a code | 80 500 to 84 200 over 9 sweeps against 86 500 | one block a code stopped most sweeps; not taken |
| stock options `noopiter`, `gminfactor`, `itl2` 25 to 40 | `noopiter` 23 % fewer over all 78 sweeps | moved `updown_max_pct` at fast from 116.855 to 116.852; `itl2` 25 stopped two sweeps; not taken |

The bench stays at about twice the figure asked, and the item is in `signoff/pending` (`pump-mismatch-cpu`).

`.ci/run` on a clean clone of 615064e (the phase detector's holds in the pfd_hold bench), 2026-12-22, 8 cores, empty
HOME: SIGNOFF OPEN, exit 0, spec 44 of 47 with every failure pending, goals 1 of 1, faults 4 of 4, 25.9 minutes and
115.2 minutes of CPU for the whole `.ci/run`, 112.2 in `signoff run`. The lock bench took 922, 1074 and 833 s, 10 to
13 % more than on 2cc6aac for the same decks, which is the machine and not the change.

## CI run on d66c1a7 (2026-12-22)

`.ci/run` on a clean clone, empty HOME, 8 cores: 19.1 minutes wall, 88.2 CPU-minutes for the whole `.ci/run`
(user 87.1, system 1.2), 85.9 of them in `signoff run` (user 84.8, system 1.1). The benches are those of 615064e;
only documents, the reset mutation script and one line of scripts/margins.py changed. The 26 minutes less than on 615064e are the machine's load and
speed, so the margin to the 120-minute budget on the slowest machine met so far stays the one estimated above.

## Pump mismatch bench: the cause of the recovery

Runs of this section: `signoff sim signoff/pll.toml pump_mismatch --corner NAME -j 1`, schematic, two runs side by
side on a machine shared with other work, so CPU seconds move by up to a third between runs of the same work (the
model bench's pump deck took 11.9 and 14.4 s at typical in two runs of one commit); the iteration counts below do
not move. Single sweeps were run on copies in a scratch folder with the run folders' headers and cells.

Where the iterations go (seed 5 at typical, 10 448 iterations a sweep): most changes of state within one trim code
converge in about 4 Newton iterations, while the first point, every trim-code change and the entry into the
calibration hold fail Newton within the sweep's limit. ngspice then solves the point again from scratch, first by
Newton with `itl1` and then by gmin stepping, about 490 iterations each, 19 times in this sweep (the first point,
16 code changes and two state changes of codes 2 to 7). Sweeps of two states alone show the same: a trim change
from code 0 to 1 or 3 to 4 costs about 490 iterations with `vctrl` held and 590 inside the calibration hold, and
switching the hold on with `vctrl` still held costs 600, while opening the hold afterwards costs 3. A shunt of
10 Gohm or 100 Mohm on every node (the deck has 1 Tohm) leaves the 19 recoveries, so no node floats.

| Attempt on the sweep | Iterations | Result |
|---|---|---|
| trim bits ramped over 2, 4 or 10 sub-steps at each code change, the other inputs switched at the first | every change still recovered at 2 and 4 sub-steps; at 10, two of four converged | not taken |
| states in a snake order (levels up then down, codes alternating), so that a code change moves no other input | 47 039 against 10 448 | not taken |
| the same with the trims ramped over 4 or 9 sub-steps | 11 131 and 7 793 | not taken |
| each state from an operating point with every node set (`.nodeset`) to the nominal die's solution at that state, taken from the nominal's own sweep without naming a node | 6 to 9 at the held states of codes 0 to 5, about 500 at the first state of code 6 or 7 in some samples, 5 to 600 in the calibration hold | taken into the prototype below |
| the same with the nodesets moved by the sample's own offset at the previous state or at the same code's held states | 4 to 600 in the calibration hold | not taken |
| prototype on a copy of the deck: each code's six held states one sweep started from the nominal's nodesets, the hold's 24 states one sweep with `noopiter gminfactor=3` | 4 470 a sweep against 10 450 (three seeds at typical); currents within 5e-5 of themselves | needs the deck's sweep in blocks; offered to the deck's owner |
| `noopiter` | 196 068 against 243 009 over the 25 sweeps at typical | moves currents, see below |
| `itl2=20` | 223 239 at typical | moves currents by up to 5.7e-4 of themselves |
| `noopiter gminfactor=3` | 189 010 at typical and 325 160 at slow and fast, not counting 2 of the 75 sweeps that stopped after 16 to 21 CPU-seconds of source stepping and a transient operating point each | not taken |
| `noopiter gminfactor=5`, then the deck as it is, then `itl2=500` | 510 520 against 700 452 over the 75 sweeps of the three corners, none stopped | run whole (ce24d5a): `updown_max_pct` at fast 116.852 against 116.855; not taken |
| `reltol=1e-5` | 293 962 at typical, one sweep stopped | not taken |

Every change of the recovery moves some currents: a point that ngspice reaches by gmin stepping is settled only to
the default tolerance, and two recovery paths gave currents up to 6.8e-4 of themselves apart (seed 8, state 6 at
typical). A run at `reltol=1e-5` agreed with the old value there and with the new one at another such point (seed
4, state 36); for seed 1 at fast, which sets `updown_max_pct`, runs at `reltol` of 1e-5 and 1e-6 stopped. So the
printed digits of `updown_max_pct` and the static error lie below the sweep's own accuracy, and no cheaper recovery
keeps them. The sweeps keep ngspice's own recovery.

Taken: the loop rows over the samples read only the ring's curves and the regulator's points, because each sample
brings its own currents and hold voltages, so the bench characterises the ring and the regulator alone: 32 to 37 CPU-seconds a corner in the runs
below against 47 to 56. Every figure stays the same to the bit. The phase detector's 25 skew runs that the mismatch
sample now includes add 13 to 17 CPU-seconds a corner, so the two about cancel.

| Corner | Before (a665311) | After (76ebeac) | Of which, after: samples' sweeps, phase detector runs, characterisation |
|---|---|---|---|
| typical | 202 s | 197 s | 130, 15, 33 s |
| slow | 170 s | 173 s | 107, 17, 32 s |
| fast | 191 s | 190 s | 124, 13, 37 s |

The seconds are the user CPU of the whole `signoff sim` run, before and after run side by side at each corner (the
run before from a copy of a665311), so that both saw the same load; alone on a quieter machine the run before took
186, 160 and 219 s. Against the run before, every printed figure and every sweep table is the same to the bit at all
three corners but the static error, which now holds the phase detector's skew: 116.808, 101.003 and 131.514 ps
against 116.906, 100.062 and 131.552 ps; the pump's own part, recomputed from the same sweeps without the skew, is
unchanged.

The bench stays near 9 CPU-minutes over the three corners against the 5 asked (`pump-mismatch-cpu` stays open).
What would bring it down: the held states from the nominal's nodesets, about 3 500 iterations less a sweep, once the
deck runs each code's states as a sweep of their own, and a start for the calibration hold's states, for which none
was found here; both move the currents within the sweep's tolerance, as any change of the recovery does.

## CI run on 0650b2a

The CI run of 2026-12-22 on 0650b2a (`.ci/run` on a clean clone, empty HOME, 8 cores, with a pump design running
three ngspice jobs beside it for part of the time) took 27.1 minutes and 110.7 CPU-minutes, 107.6 of them in
`signoff run`, against 112.2 on 615064e and 85.9 on d66c1a7. Against f193d11 the calibration's counts are four times
longer (1024 cycles, 2048 at codes 0 to 2), so the logic model's calibrations in the model bench take about 100
CPU-seconds a corner against about 40, and the fault `filter_c1_decade_low` runs them again at every corner; the logic
bench has four more cases. The pump mismatch bench counted 172, 147 and 181 CPU-seconds (`cpu_s`), the lock bench
764, 861 and 690. The figure is 10 % under the 120-minute budget of a 2-core machine, so the next bench that grows
needs a saving first; the pump mismatch bench (about 4 CPU-minutes over its budget) and the model's step of 2 ps in
the logic model's calibrations are where it can come from.
